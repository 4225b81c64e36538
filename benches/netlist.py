import deck

F_REF = deck.F_REF
T_REF = 1.0 / F_REF
STEPS_PER_CYCLE = 200
REF_DELAY = 0.25 * T_REF


def reference(edges, vdd):
    """Reference source through 1 kOhm: a PWL of rising edges, 1 ns edges, 50 % duty."""
    points = ["0 0"]
    for edge in edges:
        points.append(f"{edge:.6e} 0 {edge + 1e-9:.6e} {vdd}")
        points.append(f"{edge + 0.5 * T_REF:.6e} {vdd} {edge + 0.5 * T_REF + 1e-9:.6e} 0")
    return "vref_src ref_src 0 pwl(" + " ".join(points) + ")\nrref ref_src ref_in 1k"


def analog(cfg, supply):
    divide = " ".join(f"n{k}" for k in range(5))
    return f"""* SUPPLIES
{supply}
vss vss 0 0
vref vref 0 {cfg['vref']}

* REGULATORS
* The clock path's regulator is enabled by VDD alone, because the logic runs on its rail.
xldo_ring vdd 0 vref ldo_en vreg ldo
xldo_clk vdd 0 vref vdd vregc ldo

* OSCILLATOR
{deck.ring("ldo_en")}

* REFERENCE PATH
xref vregc 0 ref_in ref_out ref_buffer
xpulse vregc 0 ref_out inj_en pulse pulse_b strobe pulse_gen

* OUTPUT AND FEEDBACK PATHS
xd2s_out vdd 0 o1p o1n vbn clk_buf d2s
xd2s_div vdd 0 o1p o1n vbn clk_div d2s
xbuf vdd 0 clk_buf clk_out out_buffer
cload clk_out 0 200f
xdiv vregc 0 clk_div {divide} align strobe window div4 tspc_div
xpd vregc 0 o1p o1n o2p o2n strobe window early valid bbpd
"""


def drive(vdd):
    """Kit inverters from the logic's inverted outputs to the blocks, on each block's supply."""
    lines = [f"xib{k} lb{k}_a vss vss vreg vreg b{k} sky130_fd_sc_hd__inv_1" for k in range(5)]
    lines += [f"xid{k} ld{k}_a vss vss vreg vreg d{k} sky130_fd_sc_hd__inv_1" for k in range(10)]
    lines += [f"xin{k} ln{k}_a vss vss vregc vregc n{k} sky130_fd_sc_hd__inv_1" for k in range(5)]
    lines.append("xiinj linj_a vss vss vregc vregc inj_en sky130_fd_sc_hd__inv_1")
    lines.append("xialign lalign_a vss vss vregc vregc align sky130_fd_sc_hd__inv_1")
    lines.append("xildo lldo_en_a vss vss vdd vdd ldo_en sky130_fd_sc_hd__inv_1")
    return "\n".join(lines)


def static_logic(cfg, band, code, align_at):
    """Levels ahead of the kit inverters in place of the logic: codes, injection on from the start and
    one align request, or injection off and no align request with align_at None."""
    vdd = cfg["vdd"]
    levels = {f"lb{k}_a": (band >> k) & 1 for k in range(5)}
    levels.update({f"ld{k}_a": (code >> k) & 1 for k in range(10)})
    levels.update({f"ln{k}_a": (cfg["n"] >> k) & 1 for k in range(5)})
    levels.update({"linj_a": int(align_at is not None), "lldo_en_a": 1})
    if align_at is None:
        levels["lalign_a"] = 0
    lines = [f"v{name} {name} 0 {0 if bit else vdd}" for name, bit in levels.items()]
    if align_at is not None:
        lines.append(f"vlalign_a lalign_a 0 pwl(0 {vdd} {align_at:.4e} {vdd} {align_at + 30e-12:.4e} 0 "
                     f"{align_at + T_REF:.4e} 0 {align_at + T_REF + 30e-12:.4e} {vdd})")
    return "* STATIC CODES\n" + "\n".join(lines) + "\n" + drive(vdd) + "\n"


SAVED = ["v(ref_src)", "v(ref_out)", "v(clk_out)", "v(o1p)", "v(o1n)", "v(o2p)", "v(o2n)", "v(pulse)", "v(strobe)",
         "v(window)", "v(early)", "v(valid)", "v(inj_en)", "v(align)", "v(lock)", "v(ldo_en)"] \
    + [f"v(d{k})" for k in range(10)] + ["v(vreg)", "v(vregc)", "v(vdd)", "i(vdd)"]


STEP_SAVED = [name for name in SAVED if name != "v(lock)"]
BRACKET_SAVED = STEP_SAVED + ["v(vbp)", "v(vbn)"]
FREE_SAVED = ["v(ref_src)", "v(o1p)", "v(o1n)", "v(vreg)"]


def full_deck(cfg, title, supply, control, stop, steps, data, saved=SAVED):
    step = cfg["period"] / steps
    return f"""* {title}
{deck.includes(cfg)}
* rshunt: 1 TOhm from every node to ground (1.5 pA at 1.5 V) lets the operating point converge at ff with
* injection on, where gmin and source stepping failed (doc/failures/loop-static-deck-op-ff.md)
.option num_threads=1 method=trap rshunt=1e12

{analog(cfg, supply)}
{control}
* Digital nodes sit at 0 through the operating point, which would leave the ring's regulator off.
* The enable starts at its reset level instead, so the rails start settled.
.ic v(o1p)=1.5 v(o1n)=1.1 v(ldo_en)={cfg['vdd']}
.control
set num_threads=1
save {' '.join(saved)}
tran {step:.4e} {stop:.4e} 0 {step:.4e}
{deck.wrdata(data, saved)}
.endc
.end
"""


def supply_line(cfg):
    if cfg["ripple"]:
        amplitude, frequency = cfg["ripple"]
        return f"vdd vdd 0 sin({cfg['vdd']} {amplitude} {frequency})"
    return f"vdd vdd 0 {cfg['vdd']}"


def reference_edges(cycles, delay):
    return [delay + k * T_REF for k in range(cycles + 1)]
