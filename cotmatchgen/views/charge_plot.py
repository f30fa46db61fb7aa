"""charge_plot: the pictures of the charge bench's design notes, from the waveforms of one run.

    python3 -m cotmatchgen.views.charge_plot RUN_DIR [--out docs/img] [--title TEXT]

RUN_DIR is the folder of one corner run of the bench (signoff keeps it as
build/signoff/NAME/spec/charge/CORNER, holding charge_clk.raw and charge_held.raw). It writes
  charge_energy.png  energy per search from the VDD and VDDI pins against DH, clocked and held on
  charge_waves.png   V(GF), V(NOUT) and V(OUT) of the clocked cell against the time in the search,
                     one trace per DH = 0..8
and prints the charge out of VDDI per phase of each search of the clocked and the held-on cell
(the hand check of the design notes reads it). The pictures are drawn with matplotlib (pinned in
pyproject.toml; the Agg backend, no display): cotmatchgen/views/plot.py.
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ..benches import charge
from ..benches.raw import read
from ..model import phases
from . import plot


def energy_plot(clk: list[charge.SearchCharge], held: list[charge.SearchCharge], title: str):
    """Energy per search against DH, clocked and held on: a matplotlib figure."""
    fig, ax = plot.figure(9, 6)
    for cs, lab, col in ((clk, "clocked", plot.colour(0)), (held, "clock devices held on", plot.colour(3))):
        ax.plot([c.dh for c in cs], [c.e_pj for c in cs], "o-", color=col, label=lab)
    ax.set_xticks([c.dh for c in clk])
    ax.set_ylim(0, max(c.e_pj for c in held + clk) * 1.1)
    ax.set_xlabel("distance DH")
    ax.set_ylabel("energy per search from VDD and VDDI (pJ)")
    ax.set_title(title)
    ax.legend()
    return fig


def waves_plot(tr, ss: list[phases.Search], title: str, label: str = "clk"):
    """V(GF), V(NOUT) and V(OUT) of each search against the time in the search, one trace per
    search, the phase starts marked: a matplotlib figure."""
    T = phases.search_ns()
    p = phases.phase_starts()
    fig, axs = plot.figure(10, 9, rows=3)
    panels = ((f"v(x{label}.gf)", "V(GF) (V)"), (f"v(x{label}.nout)", "V(NOUT) (V)"),
              (f"v(out_{label})", "V(OUT) (V)"))
    vdd = tr.at(f"v(vdd_{label})", tr.time[0])
    top = 3.5 if vdd <= 3.5 else vdd * 1.06
    for n, ((vec, name), ax) in enumerate(zip(panels, axs)):
        for t in (p[k] for k in ("autozero", "hold", "compare", "ramp", "restore", "end")):
            ax.axvline(t, color="#aaaafa", linewidth=0.8)
        for k, s in enumerate(ss):
            t0 = (phases.LEAD_IN_NS + k * T) * 1e-9
            idx = tr.window(t0, t0 + T * 1e-9)
            ax.plot([(tr.time[i] - t0) * 1e9 for i in idx], [tr[vec][i] for i in idx],
                    color=plot.colour(k), linewidth=1.0 if n else 1.6, label=f"DH={s.dh}")
        ax.set_xlim(0, T)
        ax.set_ylim(-0.1, top)
        ax.set_ylabel(name)
    axs[-1].set_xlabel("time in the search (ns); blue lines at the phase starts")
    axs[0].set_title(title)
    axs[-1].legend(ncol=9, fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.25))
    return fig


def phase_table(tr, label: str, ss: list[phases.Search]) -> list[str]:
    """The charge out of VDDI in each phase of each search, pC, and the auto-zero hand check."""
    p = phases.phase_starts()
    names = [n for n, _, _ in phases.PHASES]
    out = [f"{label}: charge out of VDDI per phase (pC): search " + " ".join(names)]
    lb = label.lower()
    for k, s in enumerate(ss):
        base = (phases.LEAD_IN_NS + k * phases.search_ns()) * 1e-9
        bounds = [p[n] for n in names] + [p["end"]]
        qs = [charge.integrate(tr, f"i(vamm_{lb})", base + a * 1e-9, base + b * 1e-9) * 1e12
              for a, b in zip(bounds, bounds[1:])]
        a0, a1 = base + p["autozero"] * 1e-9, base + p["hold"] * 1e-9
        i_mid = tr.at(f"i(vamm_{lb})", (a0 + a1) / 2)
        out.append(f"  {s.label} " + " ".join(f"{q:.4f}" for q in qs)
                   + f" | auto-zero: I_VDDI at mid-phase {i_mid * 1e6:.3f} uA x "
                     f"{(a1 - a0) * 1e9:g} ns = {i_mid * (a1 - a0) * 1e12:.4f} pC")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m cotmatchgen.views.charge_plot")
    ap.add_argument("run_dir")
    ap.add_argument("--out", default="docs/img")
    ap.add_argument("--title", required=True, help="the netlist and corner, as the picture's title")
    a = ap.parse_args(argv)
    try:
        d = Path(a.run_dir)
        ss = charge.searches(8)
        tr = {lb: read(d / f"charge_{lb}.raw") for lb in ("clk", "held")}
        got = {lb: charge.charges(tr[lb], lb, ss) for lb in tr}
        out = Path(a.out)
        out.mkdir(parents=True, exist_ok=True)
        plot.save(energy_plot(got["clk"], got["held"], f"Energy per search, {a.title}"),
                  out / "charge_energy.png")
        plot.save(waves_plot(tr["clk"], ss, f"Clocked cell, searches DH = 0..8, {a.title}"),
                  out / "charge_waves.png")
        for lb in tr:
            print("\n".join(phase_table(tr[lb], lb, ss)))
    except (ValueError, FileNotFoundError) as e:
        print(f"charge_plot: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
