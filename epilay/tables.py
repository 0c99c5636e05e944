"""Plain-text tables for reports."""


def aligned(header, body) -> list[str]:
    """Lines of a table with columns padded to their widest cell, ruled above and below the header."""
    widths = [max(len(str(line[column])) for line in [header] + body) for column in range(len(header))]
    rule = "  ".join("-" * width for width in widths)
    text = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in body]
    return text + [rule]
