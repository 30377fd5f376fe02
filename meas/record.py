"""Turns a bench's printed figures (post.log) into a Markdown table for runs/."""
import re
import sys

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def summarise(text):
    figures = {}
    for line in text.splitlines():
        found = LINE.match(line)
        if found:
            figures.setdefault(found.group(1), []).append(float(found.group(2)))
    if not figures:
        raise ValueError("no figures")
    return figures


def table(figures, title, source):
    lines = [f"# {title}", "", source, "", "| figure | values | lowest | highest |", "|---|---|---|---|"]
    for name, values in figures.items():
        lines.append(f"| {name} | {len(values)} | {min(values):.4g} | {max(values):.4g} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 5:
        print("usage: record.py POST_LOG OUT_MD TITLE SOURCE", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            figures = summarise(handle.read())
    except (OSError, ValueError) as error:
        print(f"record: {argv[1]}: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(table(figures, argv[3], argv[4]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
