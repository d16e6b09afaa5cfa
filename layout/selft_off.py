# Extracted netlist with npn13G2 self-heating off

import re
import sys
from pathlib import Path

NPN = re.compile(r"^(x\S+\s+(?:\S+\s+){4}npn13g2\b)(.*)$", re.I)


class NetlistError(RuntimeError):
    pass


def selft_off(text):
    """The netlist with selft=0 on every npn13g2 instance, and how many there were."""
    lines, count = [], 0
    for line in text.splitlines():
        found = NPN.match(line)
        if found:
            if re.search(r"\bselft\s*=", found.group(2), re.I):
                raise NetlistError(f"an npn13g2 already sets selft: {line.strip()}")
            line = f"{line.rstrip()} selft=0"
            count += 1
        lines.append(line)
    if count == 0:
        raise NetlistError("the netlist holds no npn13g2 instance")
    return "\n".join(lines) + "\n", count


def main(argv):
    if len(argv) != 3:
        print("usage: python3 layout/selft_off.py EXTRACTED OUTPUT", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text, count = selft_off(source.read_text())
    except (OSError, NetlistError) as failure:
        print(f"selft_off: {failure}", file=sys.stderr)
        return 1
    target.write_text(text)
    print(f"selft_off: {count} npn13g2 in {source} written with selft=0 to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
