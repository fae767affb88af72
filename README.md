# chemcap-readout

A capacitance readout channel for a cell-monitoring lab-on-chip on IHP SG13G2.
A sensing and a reference electrode each take a 0.6 V step from VPRE, and their
charge is shared onto an auto-zeroed, fully differential charge amplifier with
60 fF feedback capacitors. A 250 fF baseline capacitor on each input takes the
stray and wire charge back out, so only the cell difference is integrated. The
channel reads 10 mV/fF over +/-25 fF at 100 kS/s, and it sleeps between scans
with a wake-up of a few microseconds.

```
 ELS ──┐                  ┌──────────┐          ┌─────┐
       ├─ swnet ──XP/XN──►│   ota    │──OP/ON──►│ tnh │──OUTP/OUTN──► ADC
 ELR ──┘ (C_b, Cf, S_*)   │ SC CMFB  │          └─────┘
                          └────▲─────┘
            bias ──VBP..VCMB───┘
 CLK, PD, HOLD ──► sequencer (VDDD) ──► phasegen (level shift, non-overlap, drivers) ──► switch gates
```

| Block | File | Contents |
|---|---|---|
| bias | `cells/bias.spice` | beta multiplier on rppd, start-up, power-down, VBP and VBPC decoupled to VDDA (20 and 5 pF) with a fast-charge twin while TIE is high, half-circuit replica for VCMB |
| ota | `cells/ota.spice`, `layout/ota.tcl` | PMOS-input folded cascode, regulated NMOS cascodes, dual-reference SC CMFB; drawn in Magic (`doc/ota_layout.rst`) |
| swnet | `cells/swnet.spice` | S_pre, S_sh, S_bh, S_bl, S_az, S_fr, S_fo per side, C_b = 250 fF, Cf = 60 fF |
| phasegen | `cells/phasegen.spice` | VDDD to VDDA level shifters, non-overlap generator, switch drivers |
| tnh | `cells/tnh.spice` | bottom-plate T&H, C_h = 3 pF per side, outputs on the bottom plates |
| sequencer | `rtl/chemcap_sequencer.sv` | 4 MHz, 40-cycle conversion, wake-up, HOLD, VALID |
| top | `cells/chemcap_channel.spice` | wiring and estimated wire loads |
| model | `chemcap/model.py`, `chemcap/model_bench.py` | Python model of gain, offset, noise and supply rejection, with parameters from block runs (`doc/model.rst`) |
| flow | `flow/` | the sequencer through the kit's stock OpenROAD flow (`doc/flow.rst`) |

## Results

The tables below are from the last whole run, before this revision. This
revision mends the OTA (set B gates, a level-shifted booster that keeps the
NMOS cascodes out of triode in auto-zero, dummies, guard tracks, ports at the
edge, 2 pF output loads), draws the switch network and the T&H with their own
sign-off (`signoff/swnet.toml`, `signoff/tnh.toml`, `doc/swnet_layout.rst`,
`doc/tnh_layout.rst`), refers the noise terms to the step less the
summing-node shift, holds the PSRR deck from the wake-up conversion, and adds
the rows and faults of `doc/design_review.rst`, "Review of the signed-off
channel". Its whole sign-off run was not completed, so none of its figures
stands here yet. The single-bench runs it was checked with are in
`doc/design_notes.rst`: the noise row read 0.1989, 0.1869 and 0.1910 fF at
fast_hot, slow_cold and tt (85 C, OTA, swnet and tnh extracted, an unfinished
whole run stopped after 62 minutes), and `signoff/pending` lists what is open.
`python3 -m chemcap.core_time build/signoff/*` prints the core time of a run
from its run folders, and `.ci/run` prints it at its end.

Every figure below was printed by the whole `signoff run` of `.ci/run` on a
fresh clone of main, at the commit "Design review: the offset deck's gain
comes from its wake-up conversion". The OTA is simulated extracted from its
layout in every bench, and the other blocks from their schematics (signoff's
own table calls these figures "schematic", because only one block is drawn).
The benches run at tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot
(ff, 1.32 V, 85 C), and the noise bench runs at 85 C at each corner. Both
configurations ended SIGNOFF PASS. That clone had no lock folder beside it, so
the lock check printed N/A there.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| gain | 8.5 to 11.5 mV/fF | 9.77 | 9.26 | 10.36 | steps |
| function_tt | at most 2.0 fF | 1.12 | - | - | steps |
| function | at most 0.5 fF | 0.283 | 0.255 | 0.316 | steps |
| power | at most 240 uW | 121.9 | - | - | steps |
| wakeup | at most 5 us | 4.375 | 4.375 | 4.375 | wake |
| pd_current | at most 100 nA | 2.8 | 1.0 | 50.1 | wake |
| noise (85 C, estimate from .noise and kT/C) | at most 0.2 fF rms | 0.181 | 0.184 | 0.178 | noise |
| stability_dm | at least 60 deg | 84.7 | 92.1 | 78.6 | stability |
| stability_cm | at least 45 deg | 79.5 | 60.4 | 78.8 | stability |
| startup | at most 2 us | 1.34 | 1.47 | 1.16 | startup |
| psrr, worst to best of 10 samples | at least 45 dB | 54.8 to 61.3 | 59.2 to 68.7 | 52.5 to 56.6 | psrr |
| offset, 30 samples, mean +/- 3 sigma | +/-2.5 fF | -1.66 to +1.52 | - | - | offset |
| model_gain, model against transistors | -2 to +2 % | -0.26 | -0.07 | -0.54 | model |
| logic_bench, logic_reset | 0 failures, 0 unknown | 0, 0 | - | - | logic |
| flow_setup, flow_hold (worst of slow and fast, 5% derate) | at least 0 ns | 8.48, 0.151 | - | - | flow |
| flow_route | 0 violations | 0 | - | - | flow |

Two stretch rows are missed. PSRR (55 dB) is missed by 7 of the 30 samples,
the worst at 52.5 dB (fast_hot sample 8). Nonlinearity on the model (0.5% of
full scale) reads 0.68, 0.65 and 0.72%, because the part of the summing-node
shift that follows the cell difference bows the transfer by about 0.35 fF at
the ends of the span. The noise row holds, but without the 10% margin that we
aimed for. The trials are in `doc/design_notes.rst`.

`signoff/ota.toml` signs off the drawn OTA alone, with no KLayout DRC error,
an LVS match, the capacitance-only extraction (26,922 um2) and the planted
layout fault caught by LVS. Its one row, on the extracted OTA with the bias
schematic as the bench's fixture:

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| a0, OTA open-loop gain at 10 Hz | at least 70 dB | 77.6 | 76.5 | 75.5 | ota_ol |

The planted faults, each caught in that run:

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/baseline_cap_decade.patch` | P-side baseline capacitor typed a decade wide | noise row |
| `tests/faults/baseline_reference_vicm.patch` | baseline precharge wired to VICM in place of VBH at the channel level | model_gain row |
| `tests/faults/pair_finger_gate.patch` | one input-pair finger strapped to the other input | LVS of the OTA |
| `tests/faults/short_wake_precharge.patch` | wake-up precharge one cycle short in the sequencer | logic bench |

The crossings of the corners (slow and cold, fast and hot at 1.08 V, passives
against transistors, VDDD against VDDA) are run by `make crossings` outside CI,
and `doc/crossings.rst` records them. Every row that they run holds there, and
so does the OTA's 70 dB. `doc/datasheet.rst` is the IP's datasheet.

The whole `.ci/run` took 1717 s on 8 cores in that run. With the longest
single runs started first (the commit "Channel configuration: the longest
single runs start first", same figures) it took 1440 s. The 30 offset and 30
PSRR samples take about 70% of the core time, and the model bench under its
planted fault about five minutes at the end.

## Setup and run

The project needs ngspice with the IHP SG13G2 kit under `$PDK_ROOT`,
Verilator and g++ (ngspice's `vlnggen` builds the sequencer for the channel
benches' d_cosim), Icarus Verilog (the logic benches), Magic, Netgen,
KLayout, OpenROAD with Yosys and the stock flow under
`$FLOW_HOME`, Python 3, and `signoff`, the project's sign-off tool. Only a
last line of SIGNOFF PASS from `signoff run` is signed off.

```
python3 -m pip install -r requirements.txt && make rtl layout sim BENCH=steps CORNER=tt
python3 -m pip install -r requirements.txt && make test
```

The first builds the sequencer for d_cosim, draws the OTA, the switch network
and the T&H, and runs the staircase of six conversions at the typical corner.
It prints one line when the run starts and nothing more for 3 to 6 minutes.
Then it prints a line per conversion, such as `step 5: +25.0 fF reads
+245.10 mV`, where the reading is OUTP minus OUTN as held by the T&H
(nominally 10 mV per fF of cell difference), and the figures gain_mv_per_ff,
read_error_ff, fit_error_ff and p_active_uw. The second runs the Python tests
in a few seconds. `make` alone lists every target. Other targets:

| Target | Does |
|---|---|
| `make signoff` | `signoff run` of every configuration in `signoff/`, as `.ci/run` does |
| `make sim BENCH=b CORNER=c` | one bench at one corner |
| `make flow` | the sequencer through OpenROAD into `build/flow` |
| `make records` | the model's transfer curve, PSRR over frequency and noise budget at each corner, into `build/records` |
| `make datasheet` | the datasheet's plots in `doc/`, from a sign-off run and `make records` |
| `make layout`, `make layout-png` | every drawn cell from `layout/CELL.tcl` into `build/layout/CELL.gds`, and `doc/ota_layout.png` |
| `make crossings` | the block benches at the crossed corners (`CROSSING_JOBS=8` for 8 cores) |

`.ci/run` installs make, patch, g++ and the Python packages, and checks that
ngspice, Icarus, Verilator, Magic, Netgen, KLayout, OpenROAD, Yosys and
`signoff` are installed (it cannot install those). It then builds, draws the three cells,
runs the tests and runs `signoff run` whole on every configuration in
`signoff/`, and prints the core time of the run from its run folders.
