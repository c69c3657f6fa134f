#!/usr/bin/env python3
"""Matrix testbench writer."""

import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CODE_OHM = "1k"
GENERATED = "* Typed out by tools/matrix_benches.py, so change the script and run it again"

# Switches of vco_matrix as (name, drain, gate, source, on condition)
SWITCHES = [
    ("sw_0p", "a0p", "g0", "xp", lambda b0, b1, b2: b0),
    ("sw_0n", "a0n", "g0", "xn", lambda b0, b1, b2: b0),
    ("sw_1p", "a1p", "g1", "xp", lambda b0, b1, b2: b1),
    ("sw_1n", "a1n", "g1", "xn", lambda b0, b1, b2: b1),
    ("sw_ep", "aep", "ge", "xp", lambda b0, b1, b2: b0 and b1),
    ("sw_en", "aen", "ge", "xn", lambda b0, b1, b2: b0 and b1),
    ("sw_s", "xp", "g2", "xn", lambda b0, b1, b2: b2),
    ("sw_p", "cpp", "g2", "cpn", lambda b0, b1, b2: b2),
]
SHARED = ["xp", "xn"]


def bits(code):
    return code & 1, (code >> 1) & 1, (code >> 2) & 1


def code_sources(code):
    lines = []
    for i, bit in enumerate(bits(code)):
        lines.append(f"vb{i}_{code} src{i}_{code} 0 {{{bit}*vdd}}")
        lines.append(f"rb{i}_{code} src{i}_{code} b{i}_{code} {CODE_OHM}")
    return lines


def supplies():
    return ["* supplies", "vdd vdd 0 {vdd}", "vss vss 0 0", ""]


def matrix(code, tankp, tankn):
    return f"xm{code} {tankp} {tankn} b0_{code} b1_{code} b2_{code} vdd vss vco_matrix"


def ac_deck():
    lines = ["matrix differential capacitance and Q at 2.4 GHz", GENERATED, ""] + supplies()
    lines += ["* tank drive, 1 V differential about 0.9 V",
              "vtp tp 0 dc 0.9 ac 0.5", "vtn tn 0 dc 0.9 ac 0.5 180", ""]
    for code in range(8):
        lines.append(f"* code {code}")
        lines += [f"vip{code} tp tp{code} 0", f"vin{code} tn tn{code} 0"]
        lines += code_sources(code)
        lines += [matrix(code, f"tp{code}", f"tn{code}"), ""]
    lines += [".control", "ac lin 1 2.4e9 2.4e9", "let w = 2*pi*2.4e9",
              "let q_min = 1e9"]
    for code in range(8):
        lines += [f"let y = i(vip{code})",
                  f"let c_code{code}_pf = imag(y)/w*1e12",
                  f"let q_code{code} = imag(y)/real(y)",
                  f"echo \"c_code{code}_pf = $&c_code{code}_pf\"",
                  f"echo \"q_code{code} = $&q_code{code}\"",
                  f"if q_code{code} < q_min", f"  let q_min = q_code{code}", "end"]
    lines += ["echo \"q_min = $&q_min\"", ".endc", ".end", ""]
    return lines


def op_deck():
    lines = ["matrix bias at every code", GENERATED, ""] + supplies()
    lines += ["* tank nodes at a typical common mode", "vtp tp 0 {vdd/2}", "vtn tn 0 {vdd/2}", ""]
    for code in range(8):
        lines.append(f"* code {code}")
        lines += code_sources(code)
        lines += [matrix(code, "tp", "tn"), ""]
    lines += [".control", "op", "let vgs_on_min = 10", "let shared_max_v = -10",
              "let off_node_min_v = 10"]
    for code in range(8):
        lines.append(f"let vgs_code{code} = 10")
        for name, drain, gate, source, on in SWITCHES:
            d, g, s = (f"v(xm{code}.{n})" for n in (drain, gate, source))
            if on(*bits(code)):
                lines += [f"let vgs = {g} - max({d}, {s})",
                          f"echo \"vgs_{name}_code{code} = $&vgs\"",
                          f"if vgs < vgs_code{code}", f"  let vgs_code{code} = vgs", "end"]
            else:
                for node in (drain, source):
                    if node not in SHARED:
                        lines += [f"if v(xm{code}.{node}) < off_node_min_v",
                                  f"  let off_node_min_v = v(xm{code}.{node})", "end"]
        if code:
            lines += [f"echo \"vgs_code{code} = $&vgs_code{code}\"",
                      f"if vgs_code{code} < vgs_on_min", f"  let vgs_on_min = vgs_code{code}", "end"]
        for node in SHARED:
            lines += [f"let shared = v(xm{code}.{node})",
                      f"echo \"v_{node}_code{code} = $&shared\"",
                      "if shared > shared_max_v", "  let shared_max_v = shared", "end"]
    lines += ["echo \"vgs_on_min = $&vgs_on_min\"", "echo \"shared_max_v = $&shared_max_v\"",
              "echo \"off_node_min_v = $&off_node_min_v\"", ".endc", ".end", ""]
    return lines


def stress_deck():
    lines = ["matrix switch stress under a 2.4 GHz tank swing", GENERATED, ""] + supplies()
    lines += ["* 1.2 V peak differential, above the largest tank swing of any corner",
              ".param amp=0.6", ""]
    nodes = []
    for code in range(8):
        lines.append(f"* code {code}, each side through 5 ohm")
        lines += [f"vsp{code} sp{code} 0 sin({{vdd/2}} {{amp}} 2.4e9)",
                  f"vsn{code} sn{code} 0 sin({{vdd/2}} {{-amp}} 2.4e9)",
                  f"rsp{code} sp{code} tp{code} 5", f"rsn{code} sn{code} tn{code} 5"]
        lines += code_sources(code)
        lines += [matrix(code, f"tp{code}", f"tn{code}"), ""]
        nodes += [f"tp{code}", f"tn{code}"]
        for _, drain, gate, source, _ in SWITCHES:
            nodes += [f"xm{code}.{n}" for n in (drain, gate, source)]
    unique = sorted(set(nodes)) + ["vdd"]
    lines.append(".save " + " ".join(f"v({n})" for n in unique))
    lines += [".control", "tran 2p 4n 1n", "let switch_stress_v = 0", "let junction_min_v = 10",
              "let stress_off_v = 0", "let stress_on_v = 0",
              "let tank_amp_min_v = 10"]
    for code in range(8):
        lines += [f"let amp_code = vecmax(v(tp{code}) - v(tn{code}))",
                  "if amp_code < tank_amp_min_v", "  let tank_amp_min_v = amp_code", "end",
                  f"let stress_code{code} = 0"]
        for _, drain, gate, source, on in SWITCHES:
            d, g, s = (f"v(xm{code}.{n})" for n in (drain, gate, source))
            state = "stress_on_v" if on(*bits(code)) else "stress_off_v"
            for pair in (f"{d} - {g}", f"{s} - {g}", f"{d} - {s}", d, s, g):
                lines += [f"let peak = vecmax(abs({pair}))",
                          f"if peak > stress_code{code}", f"  let stress_code{code} = peak", "end",
                          f"if peak > {state}", f"  let {state} = peak", "end"]
            for node in (d, s):
                lines += [f"let low = vecmin({node})",
                          "if low < junction_min_v", "  let junction_min_v = low", "end"]
        lines += [f"echo \"stress_code{code} = $&stress_code{code}\"",
                  f"if stress_code{code} > switch_stress_v",
                  f"  let switch_stress_v = stress_code{code}", "end"]
    lines += ["echo \"switch_stress_v = $&switch_stress_v\"",
              "echo \"stress_off_v = $&stress_off_v\"",
              "echo \"stress_on_v = $&stress_on_v\"",
              "let stress_over_vdd_v = stress_on_v - vecmax(v(vdd))",
              "echo \"stress_over_vdd_v = $&stress_over_vdd_v\"",
              "echo \"junction_min_v = $&junction_min_v\"",
              "echo \"tank_amp_min_v = $&tank_amp_min_v\"", ".endc", ".end", ""]
    return lines


def main():
    for name, deck in (("matrix_ac", ac_deck), ("matrix_op", op_deck),
                       ("matrix_stress", stress_deck)):
        path = ROOT / "benches" / f"{name}.sp"
        path.write_text("\n".join(deck()))
        print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
