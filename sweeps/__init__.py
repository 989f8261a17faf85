"""Sweeps run outside CI with signoff sim, and the records they write under doc/."""
