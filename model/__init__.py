"""Verilog-A model of easel-front, its parameter fit from block runs, and the model bench."""
