"""doc/sizing.md from the result of shimtile.sizing."""

from shimtile.sizing import switch_misses


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def render(result):
    drawn = result["drawn"]
    meets = result["meets_every_row"]
    low = f"{result['lowest_vdd']:g}"
    allow = result["allowances"]
    study = result["study"]
    limits = result["limits"]
    out = [
        "# Sizing",
        "",
        "This file is written by shimtile/sizing.py (`make sizing`). Edit the generator, not this file. "
        "`python3 -m shimtile.sizing measure` runs the driver bench with `signoff sim` on the extracted "
        "bpdrv_large at every corner of the limits file and writes cells/sizing_measured.json; "
        "`python3 -m shimtile.sizing` reads it with the switch study's result (benches/studies/switch/result.json, "
        "Sampling switch, \"Length, finger width and width\") and writes cells/sizing.json and this file.",
        "",
        "The sizing sets the unit capacitor, the sampling switch with its buffer and the seven bottom-plate "
        f"drivers of cdac7. It allows {allow['bottom_parasitic']:.0%} of each bit for its bottom plate and routing, "
        "and sizes the drivers on the high passive corner.",
        "",
        "## Unit capacitor",
        "",
        table(["Bound", "Rule", "Least plate"], [
            ["kT/C", f"sqrt(kT / (64 Cu)) under 0.5 LSB at {low} V and 85 C, so Cu of at least "
             f"{result['ktc_cu_f'] * 1e18:.2f} aF",
             "none: every plate holds more" if result["ktc_side_um"] <= 0 else f"{result['ktc_side_um']:.3f} um"],
            ["matching", "MSB figure within 0.5 LSB in 90% of 40 fixed-seed samples, kit MIM mismatch",
             _matching(result)],
            ["drawing", "capm.1", f"{result['drawing_side_um']} um"],
            ["area", f"cap_area of at least {limits['cap_area']}", f"{drawn['side_um']} um"],
        ]),
        "",
        "The matching bound is a yield bound, not a 3 sigma bound. A side passes when at least 90% of 40 "
        "fixed-seed mismatch samples of the behavioural model keep the larger |DNL| of codes 63 and 64 "
        "within 0.5 LSB. MSB yield by plate side:",
        "",
        table(["Side (um)", "Yield"], [[side, f"{share:.3f}"] for side, share in result["matching_yields"]]),
        "",
        "## Sampling switch",
        "",
        "The switch comes from the switch study, which sized every pfet length and finger width on the "
        f"block's plate at {study['side_um']} um units ({study['plate_pf']:.3f} pF at {study['corner']}) for "
        f"tracking within {result['track_share']:.0%} of the row with the input every 2 % of vdd, re-balanced the "
        "dummies, and read the pedestal at every corner and the hold droop at the hot fast corners. Each of "
        "these figures is a ratio of the switch's conductance, charge or coupling to the plate, so a point's "
        "width per pF holds at every unit size. The figures are those with the study's coupling named "
        f"{study['coupling']}, 0.199 to 0.251 fF per um of switch, which is above the coupling of the comb "
        "wiring that the strip draws, so they bound the drawn switch's. A point misses a row where its figure "
        f"is over the row (tracking over {result['track_share'] * limits['tracking']:g} LSB, pedestal over "
        f"{limits['pedestal']:g} LSB, hold droop over {limits['hold_droop']:g} LSB).",
        "",
        table(["Study point", "pfet L (um)", "Finger (um)", "Width per pF (um)", "Dummies n / p", "Tracking (LSB)",
               "Pedestal (LSB)", "Hold droop (LSB)", "Misses"],
              [[s["study_index"], s["length_um"], s["finger_um"], f"{s['width_per_pf']:.2f}",
                f"{s['dummy_shares'][0]:.2f} / {s['dummy_shares'][1]:.2f}",
                f"{s['tracking_lsb']:.3f} at {s['tracking_percent']} %",
                f"{s['pedestal_lsb']:.3f} at {s['pedestal_corner']}",
                f"{s['droop_lsb']:.3f} at {s['droop_corner']}", ", ".join(switch_misses(s, result["limits"], result["track_share"])) or "none"]
               for s in result["switches"]]),
        "",
        "## Area sweep",
        "",
        "At every unit size the sweep draws the array with the carray7 generator and, for every study point, "
        "the strip of switch, buffer and seven drivers with the strip generator, with driver fingers of "
        + ", ".join(f"{f:g}" for f in result["driver_fingers_tried"]) + " um, whichever gives the higher ratio, "
        "and takes the bounding box of the two as shimtile/floorplan.py places them: the array above the strip, "
        "a wiring channel between them and one p+ ring around both. The switch is the point's width per pF "
        "times the study's plate scaled by the unit's capacitance. Every point is judged against tracking, "
        "pedestal, hold droop and cap_area; the last column names the rows it misses.",
        "",
        table(["W (um)", "Study point", "pfet L (um)", "Finger (um)", "Switch (um)", "Driver finger (um)",
               "Area (um2)", "Ratio", "Misses"],
              [[p["side_um"], p["study_index"], p["p_length_um"], p["finger_um"],
                f"{p['switch_w_um']:.1f} in {p['switch_nf']}", p["driver_finger_um"], f"{p['area_um2']:.0f}",
                f"{p['ratio']:.4f}", ", ".join(p["misses"]) or "none"] for p in result["points"]]),
        "",
    ]
    if result["unroutable_sides"]:
        out += [f"The router draws no array at W = {', '.join(f'{side:g}' for side in result['unroutable_sides'])} um, "
                "so the sweep leaves those sizes out.", ""]
    where = (f"W = {drawn['side_um']} um, the study's point {drawn['study_index']} (pfet of {drawn['p_length_um']} um "
             f"in {drawn['finger_um']:g} um fingers), {drawn['width_um']:.1f} x {drawn['height_um']:.1f} um, "
             f"{drawn['area_um2']:.0f} um2, ratio {drawn['ratio']:.4f}, Cu = {drawn['cu_f'] * 1e15:.2f} fF at the "
             "typical corner")
    if meets:
        out.append(f"The least block that meets every row has {where}.")
    else:
        out.append("No point of the sweep meets every row. Every point that meets tracking, pedestal and cap_area "
                   "misses the hold droop. The drawn point is the one of least hold droop among those no larger than "
                   f"{result['area_budget_um2']:.0f} um2, a tenth more than the block that Release 2 signed off, since a longer pfet leaks less but needs "
                   "a wider switch and wider dummies, which cost area and add to the top plate's charge against "
                   "voltage, on which the inl row misses. Its hold droop is "
                   f"{drawn['droop_lsb']:.3f} LSB at {drawn['droop_corner']} in the study: {where}. "
                   + _droop_lengths(result) + " " + _least_droop(result)
                   + " signoff/pending lists the hold droop's miss.")
    out += ["", "shimtile/build.py draws unitcap_cdac7, carray7_cdac7 and cdac7_strip from cells/sizing.json, "
            "and cells/cdac7_strip_spice.py and cells/carray7_spice.py write their schematics from it.", "",
            _stretch(result)]
    out += [
        "",
        "## Time constants and buffer",
        "",
        table(["Figure", "Value (ns)"], [
            ["settling bound, 64 LSB to 0.5 LSB in 5 ns", f"{result['settling_bound_ns']:.3f}"],
            ["tracking budget, 128 LSB to 0.5 LSB in 10 ns", f"{result['tracking_budget_ns']:.3f}"],
            ["drivers, every bit", f"{result['tau_driver_ns']:.3f}"],
        ]),
        "",
        "The drivers are sized for the time constant with which the switch study measured its widths; a slower "
        "driver would take a share of the tracking budget that the study's widths do not leave.",
        "",
        f"The switch is {drawn['switch_w_um']:.2f} um in {drawn['switch_nf']} fingers with a pfet of "
        f"{drawn['p_length_um']} um and dummies of {drawn['dummy_shares'][0]:.2f} and {drawn['dummy_shares'][1]:.2f} "
        f"of its width, its drains on the {drawn['switch_wiring']} wiring. The final ng inverter has an nfet of "
        f"{drawn['driver_ratio']:g} times the switch width, the ratio of tgate_lvt's 0.6 to the gate area that "
        "ng drives per um of switch, and the pg path is "
        f"{drawn['balance']:g} times the ng path, the ratio of their gate loads. The first inverter and the "
        f"pass gate have nfets of {drawn['stage_um']:g} um.",
    ]
    out += ["", "## Bottom-plate drivers", "",
            "Each output stage is sized on its whole bit, with the pull-down and pull-up resistance per um of "
            f"the characterised driver at its worst corner ({result['driver_ohm_um']['down']:.0f} and "
            f"{result['driver_ohm_um']['up']:.0f} ohm um). Each first stage drives its output nfet at a fanout "
            "of four, with a pfet twice its nfet.", "",
            table(["Bit", "Output nfet (um)", "Output pfet (um)", "Fingers", "First stage n / p (um)"],
                  [[bit, wn, wp, nf, f"{first[0]} / {first[2]}"]
                   for bit, ((wn, wp, nf), first) in enumerate(zip(drawn["drivers"], drawn["first_stages"]))])]
    energy = result.get("energy")
    if energy:
        out += ["", "## Hand energy", "",
                "vref times the charge into the plates on vref, counted step by step from the start of one "
                "tracking phase to the next with the same input, for 16 inputs across the range, with a rejected "
                "bit returning to vss in the step that tries the next bit, as the energy bench drives the block. "
                "Equation 4.7 of the thesis is to be read with C = Cu / 2.", "",
                f"The mean is {energy['mean_cu_vref2']:.2f} Cu vref^2, which is {energy['mean_pj']:.3f} pJ at "
                f"vref = {energy['vref']} V."]
    return "\n".join(out) + "\n"


def _least_droop(result):
    """The least hold droop of the points that miss nothing else, and its area."""
    near = [p for p in result["points"] if p["misses"] == ["hold_droop"]]
    if not near:
        return ""
    best = min(near, key=lambda p: (p["droop_lsb"], p["area_um2"]))
    return (f"The least hold droop among the points that miss nothing else is {best['droop_lsb']:.3f} LSB, "
            f"with a pfet of {best['p_length_um']:g} um at W = {best['side_um']} um and {best['area_um2']:.0f} um2.")


def _droop_lengths(result):
    """Where the points that hold the droop stand against cap_area."""
    holding = [s["study_index"] for s in result["switches"] if s["droop_lsb"] <= result["limits"]["hold_droop"]]
    if not holding:
        return "No study point holds the hold droop."
    ratios = [p["ratio"] for p in result["points"] if p["study_index"] in holding]
    lengths = sorted({s["length_um"] for s in result["switches"] if s["study_index"] in holding})
    return (f"The study points that hold the hold droop have a pfet of {', '.join(f'{x:g}' for x in lengths)} um; "
            "their strip grows with the square of the unit side, since the switch's width follows the plate, "
            f"and their highest ratio in the sweep is {max(ratios):.4f}.")


def _matching(result):
    tried = result["matching_yields"][0][0]
    if result["matching_below_tried"]:
        return f"below {tried} um, the smallest side tried"
    if result["matching_side_um"] is None:
        return "none of the sizes tried"
    return f"{result['matching_side_um']} um"


def _stretch(result):
    stretch, bound = result["stretch"], result["stretch_ratio"]
    if stretch is None:
        best = max(p["ratio"] for p in result["points"] if p["study_index"] == result["drawn"]["study_index"])
        return f"No size in the sweep reaches the stretch ratio of {bound:.2f} with the drawn switch. The highest is {best:.4f}."
    return (f"The least block at the stretch ratio of {bound:.2f} has W = {stretch['side_um']} um, "
            f"{stretch['width_um']:.1f} x {stretch['height_um']:.1f} um and {stretch['area_um2']:.0f} um2.")
