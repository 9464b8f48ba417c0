"""Writes the synthetic sweep tables under this folder: one good table and one broken copy per fault."""
from pathlib import Path

HERE = Path(__file__).parent


def good_rows():
    rows = ["# corner=tt process=tt vdd=1.2 temp=27 vref=1.2 cell=tg_w4_l130_f2", "kind,v_a,v_b,value"]
    for i in range(49):
        v = 0.025 * i
        rows.append(f"ron,{v:.3f},{v:.3f},{100 + 1000 * (1 - abs(v - 0.6) / 0.6):.1f}")
    for a in range(17):
        for b in range(17):
            rows.append(f"leak,{0.075 * a:.3f},{0.075 * b:.3f},{(a - b) * 1e-12:.3e}")
    for i in range(49):
        v = 0.025 * i
        rows.append(f"goff,{v:.3f},{v:.3f},{1e-12 * (1 + v):.4e}")
    for kind in ("cap_on", "cap_off_a", "cap_off_b"):
        for i in range(13):
            rows.append(f"{kind},{0.1 * i:.3f},{0.1 * i:.3f},1.0e-15")
    return rows


def replace(rows, start, row):
    return [row if r.startswith(start) else r for r in rows]


def swap(rows, first, second):
    i = next(n for n, r in enumerate(rows) if r.startswith(first))
    j = next(n for n, r in enumerate(rows) if r.startswith(second))
    rows = list(rows)
    rows[i], rows[j] = rows[j], rows[i]
    return rows


def write(name, rows):
    path = HERE / name / "tt" / "w4_l130.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(row + "\n" for row in rows))


rows = good_rows()
write("good", rows)
write("text_value", replace(rows, "ron,0.500", "ron,0.500,0.500,abc"))
write("truncated", replace(rows, "leak,0.150,0.075", "leak,0.150,0.075"))
write("short_span", [r for r in rows if not r.startswith("ron,1.200")])
write("no_header", [r for r in rows if not r.startswith("kind,")])
write("other_corner", [rows[0].replace("corner=tt", "corner=ss_cold")] + rows[1:])
write("negative_ron", replace(rows, "ron,0.600", "ron,0.600,0.600,-5.0"))
write("gap", [r for r in rows if not r.startswith("ron,0.600")])
write("cap_cut", [r for r in rows if not r.startswith("cap_on,") or r.startswith("cap_on,0.000")])
write("negative_cap", replace(rows, "cap_on,0.600", "cap_on,0.600,0.600,-5.0e-12"))
write("zero_goff", replace(rows, "goff,0.300", "goff,0.300,0.300,0"))
write("negative_goff", replace(rows, "goff,0.900", "goff,0.900,0.900,-1.0e-12"))
write("goff_gap", [r for r in rows if not r.startswith("goff,0.600")])
write("goff_short", [r for r in rows if not r.startswith("goff,1.200")])
write("extra_ron", rows[:51] + ["ron,1.225,1.225,100.0"] + rows[51:])
write("cap_order", swap(rows, "cap_off_b,0.300", "cap_off_b,0.400"))
write("leak_order", swap(rows, "leak,0.150,0.075", "leak,0.150,0.150"))
write("unequal", replace(rows, "goff,0.500", "goff,0.500,0.525,1.5000e-12"))
write("off_grid", replace(rows, "cap_on,0.300", "cap_on,0.300002,0.300002,1.0e-15"))
write("near_grid", replace(rows, "cap_on,0.300", "cap_on,0.3000009,0.3000009,1.0e-15"))
write("leak_short", [r for r in rows if not r.startswith("leak,1.200,1.200")])
write("no_cap_off_b", [r for r in rows if not r.startswith("cap_off_b,")])
write("zero_vref", [rows[0].replace("vref=1.2", "vref=0")] + rows[1:])
write("empty", [])
(HERE / "no_corner").mkdir(exist_ok=True)
(HERE / "no_corner" / "README.md").write_text("A sweep folder without the corner tt.\n")
