"""Pieces shared by the reStructuredText records of the long runs."""


def heading(text, mark="-"):
    print(text)
    print(mark * len(text))
    print()


def paragraph(*lines):
    print("\n".join(lines))
    print()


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
