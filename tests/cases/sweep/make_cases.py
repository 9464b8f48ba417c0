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
        rows.append(f"goff,{v:.3f},{v:.3f},1.0e-12")
    for kind in ("cap_on", "cap_off_a", "cap_off_b"):
        for i in range(13):
            rows.append(f"{kind},{0.1 * i:.3f},{0.1 * i:.3f},1.0e-15")
    return rows


def write(name, rows):
    path = HERE / name / "tt" / "w4_l130.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(rows) + "\n")


rows = good_rows()
write("good", rows)
write("text_value", [r if not r.startswith("ron,0.500") else "ron,0.500,0.500,abc" for r in rows])
write("truncated", [r if not r.startswith("leak,0.150,0.075") else "leak,0.150,0.075" for r in rows])
write("short_span", [r for r in rows if not r.startswith("ron,1.200")])
write("no_header", [r for r in rows if not r.startswith("kind,")])
write("other_corner", [rows[0].replace("corner=tt", "corner=ss_cold")] + rows[1:])
write("negative_ron", [r if not r.startswith("ron,0.600") else "ron,0.600,0.600,-5.0" for r in rows])
write("gap", [r for r in rows if not r.startswith("ron,0.600")])
(HERE / "no_corner").mkdir(exist_ok=True)
(HERE / "no_corner" / "README.md").write_text("A sweep folder without the corner tt.\n")
