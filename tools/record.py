"""Pieces shared by the reStructuredText records of the long runs."""


def heading(text, mark="-"):
    print(text)
    print(mark * len(text))
    print()


def paragraph(*lines):
    print("\n".join(lines))
    print()


def list_table(title, header, lines, widths=None):
    text = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1"]
    if widths:
        text.append(f"   :widths: {' '.join(map(str, widths))}")
    text.append("")
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {item}" for item in line[1:]]
    return text + [""]


def misses_section(misses, clean):
    heading("Misses")
    if not misses:
        print(clean)
    for miss in misses:
        print(f"* {miss.replace('|', '/').replace('*', chr(92) + '*')}")


def usage(argv, name, argument):
    if len(argv) != 2:
        raise SystemExit(f"usage: {name} {argument}")
    return argv[1]
