import re


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {entry}" for entry in row[1:])
    return "\n".join(lines)


def list_tables(text):
    """Every list-table of a page, as its rows, each row as its cells' text."""
    tables, rows, current = [], None, None
    for line in text.split("\n"):
        if line.startswith(".. list-table::"):
            rows, current = [], None
            tables.append(rows)
            continue
        start = re.match(r"\s+\* - (.*)$", line)
        cell = re.match(r"\s+- (.*)$", line)
        if rows is None:
            continue
        if start:
            current = [start[1].strip()]
            rows.append(current)
        elif cell and current is not None:
            current.append(cell[1].strip())
        elif line.strip() and not line.startswith(" "):
            rows, current = None, None
    return tables
