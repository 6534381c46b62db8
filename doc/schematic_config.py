"""Copy of a signoff configuration with every block on its schematic, for reference runs."""

import re
import sys


def schematic_copy(text, name):
    """The configuration without its drawn cells and planted faults, under a new name."""
    blocks = re.split(r"(?m)^(?=\[)", text)
    kept = [block for block in blocks
            if block.split("\n", 1)[0].strip() not in ("[[cell]]", "[[fault]]")]
    head = kept[0]
    if "include" not in head or re.search(r"(?m)^name\s*=", head):
        raise ValueError("expected an include line and no name in the configuration's head")
    return head.rstrip("\n") + f'\nname = "{name}"\n\n' + "".join(kept[1:])


def main(argv):
    if len(argv) != 3:
        raise ValueError("usage: schematic_config.py CONFIG COPY")
    with open(argv[1]) as handle:
        text = handle.read()
    name = re.sub(r"\.toml$", "", argv[2].split("/")[-1])
    with open(argv[2], "w") as handle:
        handle.write(schematic_copy(text, name))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError) as error:
        print(f"schematic_config: {error}", file=sys.stderr)
        sys.exit(1)
