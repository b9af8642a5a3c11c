"""doc/sizing.md from the result of shimtile.sizing."""


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def render(result):
    chosen = result["chosen"] or result["closest"]
    meets = result["chosen"] is not None
    tracks_only = result["tracking_only"] is not None
    low = f"{result['lowest_vdd']:g}"
    allow = result["allowances"]
    out = [
        "# Sizing",
        "",
        "This file is written by shimtile/sizing.py (`make sizing`). Edit the generator, not this file. "
        "Every figure comes from `python3 -m shimtile.sizing measure`, which runs the benches switch_lvt, "
        "hold_lvt and driver with `signoff sim` on the extracted cells at every corner of the limits file, and "
        "switch_lvt and hold_lvt at the crossings of signoff/crossings.toml, followed by "
        "`python3 -m shimtile.sizing`, which reads cells/sizing_measured.json and writes cells/sizing.json and "
        "this file.",
        "",
        "The sizing sets the unit capacitor, the sampling switch and the seven bottom-plate drivers of cdac7. "
        "Until the block is extracted it allows "
        f"{allow['top_parasitic']:.0%} of 64 Cu for the top-plate wiring and {allow['bottom_parasitic']:.0%} "
        f"of each bit for its bottom plate and routing, and it uses {allow['margin']:.0%} of each time bound. "
        "The drivers are sized on the high passive corner. The switch is sized and its pedestal judged at every "
        "CI corner and at the slow and cold crossing (ss, 1.62 V, 0 C), each with its own passives.",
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
            ["area", f"cap_area of at least {result['limits']['cap_area']}",
             f"{chosen['side_um']} um" if meets else "no size in the sweep"],
        ]),
        "",
        "The matching bound is a yield bound, not a 3 sigma bound. A side passes when at least 90% of 40 "
        "fixed-seed mismatch samples of the behavioural model keep the larger |DNL| of codes 63 and 64 "
        "within 0.5 LSB. MSB yield by plate side:",
        "",
        table(["Side (um)", "Yield"], [[side, f"{share:.3f}"] for side, share in result["matching_yields"]]),
        "",
        "The area sweep draws, at every unit size, the array with the carray7 generator and the strip of "
        "switch, buffer and seven drivers with the strip generator, and takes the bounding box of the two as "
        "shimtile/floorplan.py places them: the array above the strip, a wiring channel between them and one "
        "p+ ring around both. The strip is drawn at the sizes that each point needs, with switch "
        "and driver fingers of " + ", ".join(f"{a:g} / {b:g}" for a, b in result["fingers_tried"]) + " um and "
        "driver time constants of " + ", ".join(f"{t:g}" for t in result["taus_tried"]) + " ns, whichever "
        "gives the higher ratio among those that hold the pedestal at every corner. Wider drivers leave the "
        "switch more of the tracking budget. The last column gives the largest pedestal over the CI corners "
        "and its corner, and NOT MET where it is above the row.",
        "",
        table(["W (um)", "Drivers tau (ns)", "Switch (um)", "Array (um)", "Strip (um)", "Block (um)", "Area (um2)",
               "Ratio", "Worst pedestal (LSB)"],
              [[p["side_um"], p["tau_driver_ns"], f"{p['switch_w_um']:.1f} in {p['switch_nf']}",
                f"{p['array_w_um']:.1f} x {p['array_h_um']:.1f}", f"{p['strip_w_um']:.1f} x {p['strip_h_um']:.1f}",
                f"{p['width_um']:.1f} x {p['height_um']:.1f}", f"{p['area_um2']:.0f}", f"{p['ratio']:.4f}",
                _worst_pedestal(p, result)]
               for p in _sample(result["points"], chosen)]),
        "",
    ]
    if result["unroutable_sides"]:
        out += [f"The router draws no array at W = {', '.join(f'{side:g}' for side in result['unroutable_sides'])} um, "
                "so the sweep leaves those sizes out.", ""]
    if meets:
        out.append(f"The least block that meets the row and holds the pedestal at every corner has W = {chosen['side_um']} um, "
                   f"{chosen['width_um']:.1f} x {chosen['height_um']:.1f} um, ratio {chosen['ratio']:.4f}, "
                   f"and Cu = {chosen['cu_f'] * 1e15:.2f} fF at the typical corner. shimtile/build.py draws "
                   "unitcap_cdac7, carray7_cdac7 and cdac7_strip from cells/sizing.json, and signoff/cdac7.toml "
                   "lists them.")
        out += ["", _stretch(result)]
    elif tracks_only:
        out.append(f"No size in the sweep meets the cap_area row with a switch that holds the pedestal at every "
                   f"corner. The least block that meets the row and tracks has W = {chosen['side_um']} um, "
                   f"{chosen['width_um']:.1f} x {chosen['height_um']:.1f} um, ratio {chosen['ratio']:.4f}, and "
                   f"Cu = {chosen['cu_f'] * 1e15:.2f} fF at the typical corner, and its pedestal misses at "
                   + ", ".join(f"{name} ({value:.2f} LSB)" for name, value in _misses(chosen, result))
                   + ". shimtile/build.py draws unitcap_cdac7, carray7_cdac7 and cdac7_strip at this point until a switch that meets both "
                   "is sized, and signoff/pending lists the miss.")
    else:
        array = chosen["width_um"] if chosen["strip_w_um"] < chosen["width_um"] else None
        out.append(f"No size in the sweep meets the cap_area row. The highest ratio is {chosen['ratio']:.4f}, at "
                   f"W = {chosen['side_um']} um, where the strip is {chosen['strip_w_um']:.1f} um wide against "
                   f"{chosen['height_um'] - chosen['strip_h_um']:.1f} um of array. "
                   + ("The array sets the width there." if array else
                      "The strip, not the array, sets the block's width at every size, because the switch grows "
                      "with the square of the plate side. ")
                   + "The sections below give the sizes at that point.")
    out += [
        "",
        "## Time constants",
        "",
        table(["Figure", "Value (ns)"], [
            ["settling bound, 64 LSB to 0.5 LSB in 5 ns", f"{result['settling_bound_ns']:.3f}"],
            ["tracking budget, 128 LSB to 0.5 LSB in 10 ns", f"{result['tracking_budget_ns']:.3f}"],
            ["drivers, every bit", f"{result['tau_driver_ns']:.3f}"],
            ["switch", f"{result['tau_switch_ns']:.3f}"],
        ]),
        "",
        "The figures are those of the point named above. "
        + ("Its drivers are the fastest that the sweep tries, because each ns that they give up lets the "
           "switch shrink by far more area than the drivers gain. " if result["tau_driver_ns"] == min(result["taus_tried"]) else "")
        + "Switch and drivers together stay within the tracking budget, and the drivers within the settling bound.",
        "",
        "## Sampling switch",
        "",
        "Each corner is judged at the drawn switch width with its own time constant, from its own peak "
        "on-resistance and its own passives. The pedestal is the product of pedestal and time constant, "
        "measured on tgate_lvt_w10, over that time constant. The widest switch that holds 0.5 LSB at a corner is "
        "the product limit at that corner's time constant, solved for the width.",
        "",
        table(["Corner", "Peak Ron at 10 um (ohm)", "Pedestal x tau (mV ns)", "Tau at the drawn width (ns)",
               "Pedestal (LSB)", "Widest switch for the pedestal (um)"],
              [[name, f"{value:.0f}", f"{result['products_mv_ns'][name]:.2f}", f"{result['corner_tau_ns'][name]:.3f}",
                f"{chosen['pedestal_lsb'][name]:.2f}", f"{result['pedestal_width_um'][name]:.0f}"]
               for name, value in result["ron_ohm"].items()]),
        "",
        f"The slowest case for tracking, each with its own load and the slow and cold crossing included, is {result['worst_corner']}.",
    ]
    if chosen:
        out.append(f"The switch is {chosen['switch_w_um']:.1f} um in {chosen['switch_nf']} fingers of "
                   f"{chosen['finger_um']} um.")
    out += ["", "At the crossings the same switch has these time constants, and tracking would need these widths:", "",
            table(["Crossing", "Peak Ron at 10 um (ohm)", "Tau at the drawn width (ns)", "Width for tracking (um)"],
                  [[label, f"{v['ron_ohm']:.0f}", f"{v['tau_ns']:.3f}" if "tau_ns" in v else "",
                    f"{v['tracking_width_um']:.0f}"] for label, v in result["crossing"].items()])]
    out += ["", "The product limit is 0.5 LSB times the corner's own time constant at the drawn width:", "",
            table(["Corner", "Product (mV ns)", "Limit (mV ns)", "Reserve (mV ns)", ""],
                  [[r["corner"], f"{r['product_mv_ns']:.2f}", f"{r['limit_mv_ns']:.2f}", f"{r['reserve_mv_ns']:.2f}",
                    "met" if r["met"] else "NOT MET"] for r in result["reserves"]])]
    unmet = [r["corner"] for r in result["reserves"] if not r["met"]]
    if unmet:
        out += ["", f"The reserve is negative at {', '.join(unmet)}. Nothing was widened to hide it."]
    if chosen:
        out += ["", "## Bottom-plate drivers", "",
                "Each output stage is sized on its whole bit, with the pull-down and pull-up resistance per um of "
                f"the characterised driver at its worst corner ({result['driver_ohm_um']['down']:.0f} and "
                f"{result['driver_ohm_um']['up']:.0f} ohm um). Each first stage drives its output nfet at a fanout "
                "of four, with a pfet twice its nfet.", "",
                table(["Bit", "Output nfet (um)", "Output pfet (um)", "Fingers", "First stage n / p (um)"],
                      [[bit, wn, wp, nf, f"{first[0]} / {first[2]}"]
                       for bit, ((wn, wp, nf), first) in enumerate(zip(chosen["drivers"], chosen["first_stages"]))])]
    energy = result.get("energy")
    if energy:
        out += ["", "## Hand energy", "",
                "vref times the charge into the plates on vref, counted step by step from the start of one "
                "tracking phase to the next with the same input, for 16 inputs across the range. Equation 4.7 of "
                "the thesis is to be read with C = Cu / 2.", "",
                f"The mean is {energy['mean_cu_vref2']:.2f} Cu vref^2, which is {energy['mean_pj']:.3f} pJ at "
                f"vref = {energy['vref']} V."]
    return "\n".join(out) + "\n"


def _sample(points, chosen, every=1):
    picked = [p for i, p in enumerate(points) if i % every == 0]
    if chosen and chosen not in picked:
        picked.append(chosen)
    return sorted(picked, key=lambda p: p["side_um"])


def _matching(result):
    tried = result["matching_yields"][0][0]
    if result["matching_below_tried"]:
        return f"below {tried} um, the smallest side tried"
    if result["matching_side_um"] is None:
        return "none of the sizes tried"
    return f"{result['matching_side_um']} um"


def _misses(point, result):
    return [(name, value) for name, value in point["pedestal_lsb"].items() if value > result["limits"]["pedestal"]]


def _worst_pedestal(point, result):
    name = max(point["pedestal_lsb"], key=point["pedestal_lsb"].get)
    value = point["pedestal_lsb"][name]
    return f"{value:.2f} at {name}" + ("" if value <= result["limits"]["pedestal"] else ", NOT MET")


def _stretch(result):
    stretch, bound = result["stretch"], result["stretch_ratio"]
    if stretch is None:
        best = max(p["ratio"] for p in result["points"] if p["pedestal_met"])
        return f"No size in the sweep reaches the stretch ratio of {bound:.2f}. The highest that holds the pedestal is {best:.4f}."
    return (f"The least block at the stretch ratio of {bound:.2f} has W = {stretch['side_um']} um, "
            f"{stretch['width_um']:.1f} x {stretch['height_um']:.1f} um and {stretch['area_um2']:.0f} um2.")
