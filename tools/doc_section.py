"""A generated table between two marker lines of a document."""


def replace_between(doc, start, end, lines, error):
    """Put lines between the markers start and end of doc; raise error where they are not one pair in order."""
    text = doc.read_text()
    if text.count(start) != 1 or text.count(end) != 1 or text.index(start) > text.index(end):
        raise error(f"{doc}: markers missing or out of order")
    before = text[:text.index(start) + len(start)]
    after = text[text.index(end):]
    doc.write_text(before + "\n\n" + "\n".join(lines) + "\n\n" + after)
