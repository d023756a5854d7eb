import re
import sys

drop = globals().get("drop", "")  # a key left out, as when a measure fails
deck = open(sys.argv[2]).read().splitlines()
vdd = float(re.search(r"^\.param vdd=(\S+)", "\n".join(deck), re.M).group(1))
levels = {}
state = {}
arcs = []
for line in deck:
    words = line.split()
    if line.startswith("alter @v") and "[pulse]" in line and "$&" not in line:
        levels[words[1][2:words[1].index("[")]] = float(words[4]) > vdd / 2
    elif line == "op":
        state = dict(levels)
    elif line.startswith('echo "emchar l '):
        key = line.split('"')[1].split()[1:-1]
        if key[2] == "i":
            value = -1e-12
        else:
            x = state["a"] != state["b"]
            value = vdd if (x if key[3] == "X" else not x) else 0
        print("emchar " + " ".join(key) + " " + repr(value))
    elif line.startswith("* ARC "):
        number = int(words[2].rstrip(":"))
        side = dict(word.split("=") for word in words[6:])
        other = "B" if words[3] == "A" else "A"
        follows = (side[other] == "0") == (words[5] == "X")
        arcs.append({"number": number, "follows": follows, "bounds": [], "echoes": []})
    elif arcs and line.strip().startswith("while "):
        arcs[-1]["bounds"].append(int(words[-1]))
    elif arcs and line.strip().startswith('echo "emchar t '):
        arcs[-1]["echoes"].append(line.split('"')[1].split()[-3:-1])

# A clean run of em_dcvs_xor2_1 (X = A ^ B): outputs settled, 50 ps delays and slews, no charge.
for arc in arcs:
    slews, loads, complements = arc["bounds"]
    for i in range(slews):
        for j in range(loads):
            for k in range(complements):
                for edge, measure in arc["echoes"]:
                    rises = (edge == "r") == arc["follows"]
                    value = 0.0
                    if measure in ("d", "s"):
                        value = 5e-11
                    elif measure == "v":
                        value = vdd if rises else 0.0
                    elif measure == "p":
                        value = 0.0 if rises else vdd
                    key = f"t {arc['number']} {i} {j} {k} {edge} {measure}"
                    if key != drop:
                        print(f"emchar {key} {value!r}")
print("emchar end")
