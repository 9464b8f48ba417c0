import sys

# OUT at the read point of each code, from "sweep out" lines that wrdata wrote for the whole sweep
kind, path = sys.argv[1], sys.argv[2]
rows = [line.split() for line in open(path) if line.strip()]
count = {"static": 256, "carry": 32}[kind]
if len(rows) != 7 * count:
    sys.exit(f"{path}: {len(rows)} points where {7 * count} belong")

print("* code, OUT in V")
for i in range(count):
    if kind == "static":
        code = i ^ (i >> 1)
    else:
        code = 16 * ((i + 1) // 2) - i % 2
    print(code, rows[7 * i + 6][1])
