"""Prints the pwl sources d6 to d0 that apply DAC words in turn after the hold.

usage: python3 benches/words.py START_NS DWELL_NS WORD [WORD ...]

Before START_NS the MSB alone is on vref, as while tracking, and each word
then holds for DWELL_NS. The decks transitions.sp and settling.sp carry the
output of this script between their markers.
"""

import sys

BITS = 7
TRACKING = 1 << (BITS - 1)


def level(word, bit):
    return "{vdd}" if (word >> bit) & 1 else "0"


def sources(start, dwell, words, edge=0.05):
    lines = []
    for bit in range(BITS - 1, -1, -1):
        points, previous = [(0, level(TRACKING, bit))], TRACKING
        for index, word in enumerate(words):
            time = start + dwell * index
            points += [(time, level(previous, bit)), (time + edge, level(word, bit))]
            previous = word
        lines.append(f"vd{bit} d{bit} 0 pwl(" + " ".join(f"{t:g}n {v}" for t, v in points) + ")")
    return lines


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    start, dwell = float(argv[0]), float(argv[1])
    words = [int(word) for word in argv[2:]]
    if any(not 0 <= word < 2 ** BITS for word in words):
        print(f"a word must lie in 0 to {2 ** BITS - 1}", file=sys.stderr)
        return 2
    print("\n".join(sources(start, dwell, words)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
