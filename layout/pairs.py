import re
import sys
from collections import Counter, defaultdict

PAIRS = "ap an aop aon fp fn sa sb sa1 sb1 sa2 sb2 ka kb kp kn gp gn sp sn ta tb tr ts ta2 tb2 tr2 ts2".split()

# total capacitance of each net, couplings counted on both of their nets
total = Counter()
resistors = defaultdict(list)
for line in open(sys.argv[1]):
    fields = [re.sub(r"^x(amp|servo|cmfb)_", "", field) for field in line.split()]
    if fields and fields[0].startswith("C"):
        for net in fields[1:3]:
            total[net] += float(fields[3]) * 1e15
    elif "rhigh" in fields:
        resistors[fields[1]].append(fields[2])
        resistors[fields[2]].append(fields[1])

# the servo strings' inner nodes have no names in the extraction, so they are named by walking
# each string from its output through gp to kp
names = {}
for side in "pn":
    previous, node, unit = None, "ao" + side, 0
    while node != "k" + side:
        previous, node = node, next(n for n in resistors[node] if n != previous)
        unit += 1
        if unit != 16 and node != "k" + side:
            names[node] = f"r1{side}{unit}" if unit < 16 else f"r2{side}{unit - 16}"
for node, name in names.items():
    total[name] = total.pop(node)
PAIRS += [f"r{k}{side}{unit}" for k, count in ((1, 16), (2, 4)) for unit in range(1, count) for side in "pn"]

print(f"{'pair':12} {'fF':>9} {'fF':>9} {'apart':>7}")
for first, second in zip(PAIRS[::2], PAIRS[1::2]):
    a, b = total[first], total[second]
    print(f"{first + '/' + second:12} {a:9.2f} {b:9.2f} {100 * abs(a - b) / max(a, b):6.2f}%")
