from pathlib import Path

from schematic import VERSION, output_folder, stamp

# box symbols for the hand-drawn leaves, every pin on the left
CELLS = {
    "ikalna_pair": [("d2", "inout"), ("g1", "in"), ("s1", "inout"), ("g2", "in"), ("vss", "inout")],
    "ikalna_bias": [("vdd", "inout"), ("vss", "inout"), ("iref", "inout"), ("pd", "in"),
                    ("vg1", "inout"), ("g1", "out"), ("vg2", "out")],
}


def box(ports):
    half = 10 * (len(ports) + 1)
    lines = [VERSION, "G {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 -60 {-half} 60 {-half} {{}}",
             f"L 4 60 {-half} 60 {half} {{}}",
             f"L 4 60 {half} -60 {half} {{}}",
             f"L 4 -60 {half} -60 {-half} {{}}"]
    for index, (port, direction) in enumerate(ports):
        y = -half + 20 * (index + 1)
        lines.append(f"L 4 -80 {y} -60 {y} {{}}")
        lines.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={port} dir={direction}}}")
        lines.append(f"T {{{port}}} -55 {y - 5} 0 0 0.15 0.15 {{}}")
    lines.append(f"T {{@symname}} 0 {-half - 20} 0 0 0.25 0.25 {{hcenter=true}}")
    lines.append(f"T {{@name}} 0 {half + 5} 0 0 0.2 0.2 {{hcenter=true}}")
    lines.append(f"T {{{stamp(__file__)}}} 0 {half + 25} 0 0 0.1 0.1 {{hcenter=true}}")
    return "\n".join(lines) + "\n"


folder = output_folder()
for cell, ports in CELLS.items():
    Path(folder, f"{cell}.sym").write_text(box(ports))
