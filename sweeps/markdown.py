"""Markdown pieces for the records."""


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for line in lines:
        text.append("| " + " | ".join(str(cell).replace("|", r"\|") for cell in line) + " |")
    return "\n".join(text)
