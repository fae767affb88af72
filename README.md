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

Every figure in this section was printed by the whole `.ci/run` on a fresh
clone of main at the commit "Channel benches simulate the OTA, swnet and tnh
from their reduced extractions; the cell steps through linear parts in place
of a capacitor valued by an expression in time; Cf units trimmed to 2.39 um for
the nominal gain; fault patches follow". The channel benches simulate the OTA,
the switch network and the T&H from their extracted layouts (Magic's
extraction with parallel fingers merged, `chemcap/reduce.py`), and the bias
and the phase generator from their schematics. signoff's own table calls the
channel figures "schematic", because two blocks are not drawn. The benches run
at tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V,
85 C), and the noise bench runs at 85 C at each corner.
`signoff/chemcap.toml` and `signoff/swnet.toml` ended SIGNOFF PASS there.
`signoff/ota.toml` and `signoff/tnh.toml` passed every check but their fault
check: `make layout`, their faults' build, now also extracts, and its
extraction refused the planted LVS faults before signoff's LVS could. Their
faults are now built with `make gds`, which only draws. The whole `.ci/run`
on a fresh clone at the next commit, "Layout faults that LVS must refuse are
built with make gds (draw only); README, datasheet, layout documents and notes
from the whole run with the OTA, swnet and tnh extracted; pending list of this
revision", printed the same figure for every row, and all four
configurations ended SIGNOFF PASS. The clones had no lock folder beside them,
so the lock check printed N/A.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| gain | 8.5 to 11.5 mV/fF | 10.03 | 9.57 | 10.51 | steps |
| function_tt | at most 2.0 fF | 0.82 | - | - | steps |
| function | at most 0.5 fF | 0.282 | 0.241 | 0.319 | steps |
| power | at most 240 uW | 125.6 | - | - | steps |
| wakeup | at most 5 us | 4.375 | 4.375 | 4.375 | wake |
| pd_current, VDDA alone | at most 100 nA | 2.8 | 1.0 | 51.1 | wake |
| noise (85 C, estimate from .noise and kT/C) | at most 0.2 fF rms | 0.188 | 0.184 | 0.196 | noise |
| stability_dm, worst of auto-zero and amplify | at least 60 deg | 74.4 | 74.3 | 71.5 | stability |
| stability_cm, worst of three configurations | at least 45 deg | 78.8 | 69.4 | 79.5 | stability |
| startup | at most 2 us | 1.34 | 1.48 | 1.16 | startup |
| psrr, worst to best of 10 samples | at least 45 dB | 53.5 to 59.8 | 55.4 to 65.8 | 50.6 to 56.5 | psrr |
| offset, 30 samples, mean +/- 3 sigma | +/-2.5 fF | -1.87 to +1.22 | - | - | offset |
| model_gain, model against transistors | -2 to +2 % | -0.60 | -0.30 | -0.79 | model |
| model_gain_window, the model's own gain | 8.5 to 11.5 mV/fF | 9.94 | 9.50 | 10.42 | model |
| summing_shift (85 C) | -90 to +90 mV | +6.3 | -17.3 | +32.6 | noise |
| phasegen_gap | at least 0.3 ns | 1.207 | 1.886 | 0.933 | phasegen_tr |
| phasegen_pd | at most 40 nA | 1.8 | 0.5 | 28.0 | phasegen_tr |
| logic_bench, logic_reset | 0 failures, 0 unknown | 0, 0 | - | - | logic |
| flow_setup, flow_hold (worst of slow and fast, 5% derate) | at least 0 ns | 8.48, 0.151 | - | - | flow |
| flow_route | 0 violations | 0 | - | - | flow |

Two stretch rows are missed. PSRR (55 dB) is missed by 12 of the 30 samples
(3 at tt, 9 at fast_hot), the worst at 50.6 dB (fast_hot sample 7).
Nonlinearity on the model (0.5% of full scale) reads 0.67, 0.64 and 0.70% at
tt, slow_cold and fast_hot, because the part of the summing-node shift that
follows the cell difference bows the transfer. Both stand in `signoff/pending`.

The drawn blocks alone, with the other blocks' schematics as the benches'
fixtures (each configuration also passes KLayout DRC, LVS and the
capacitance-only extraction):

| Configuration | Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| ota | a0, open-loop gain at 10 Hz | at least 70 dB | 78.7 | 79.1 | 74.7 |
| ota | az_gain, auto-zero loop gain at 10 Hz | at least 70 dB | 78.5 | 80.2 | 73.1 |
| ota | cascode_margin (cascode_margin_fast_hot at fast_hot) | at least 40 mV (10 mV) | 75.4 | 89.7 | 28.7 |
| ota | ota_offset, 30 samples, mean +/- 3 sigma | +/-3 mV | -2.54 to +2.86 | - | - |
| ota | fold_balance, fold_clock, input_output | at most 2, 0.1, 0.1 fF | 0.969, 0.0051, 0 | - | - |
| swnet | charge_gain | 8.5 to 11.5 mV/fF | 10.11 | 9.63 | 10.70 |
| tnh | gain (T&H factor) | at least 0.965 | 0.9701 | 0.9708 | 0.9687 |
| tnh | settling | at most 1250 ns | 979 | 1175 | 887 |
| tnh | pedestal | +/-1 mV | -0.0015 | +0.0005 | -0.0034 |
| tnh | droop over 8 us | at most 1000 uV | 2.7 | 1.4 | 27.6 |

The planted faults:

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/baseline_cap_decade.patch` | P-side baseline capacitor typed a decade wide | summing_shift row (-255 to -295 mV) |
| `tests/faults/baseline_reference_vicm.patch` | baseline precharge wired to VICM in place of VBH at the channel level | model_gain row (+25.5 to +26.8%) |
| `tests/faults/feedback_cap_80f.patch` | both feedback capacitors typed for 80 fF | model_gain_window row (6.38 to 7.06 mV/fF) |
| `tests/faults/short_wake_precharge.patch` | wake-up precharge one cycle short in the sequencer | logic bench (9 failures) |
| `tests/faults/pair_finger_gate.patch` | one input-pair finger strapped to the other input | LVS of the OTA |
| `tests/faults/tnh_crossing_open.patch` | the N bottom-plate link of the hold array left open | LVS of the T&H |

The whole `.ci/run` of the second commit named above took 931 s on 8 cores,
and its run folders add up to 98.4 core-minutes (chemcap 89.9, ota 4.1, swnet
1.7, tnh 2.7), printed at the end of the run by `python3 -m
chemcap.core_time`. The longest single run was the steps bench at slow_cold,
2.7 minutes. The run of the first commit took 904 s and 97.0 core-minutes.

The crossings of the corners (slow and cold, fast and hot at 1.08 V, passives
against transistors, VDDD against VDDA) are run by `make crossings` outside
CI, and `doc/crossings.rst` records them. They were last run before the OTA
was mended and the switch network and T&H were drawn, and were not run again
for this revision. `doc/datasheet.rst` is the IP's datasheet.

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
It prints one line when the run starts and nothing more for 2 to 3 minutes.
Then it prints a line per conversion, such as `step 5: +25.0 fF reads
+242.11 mV`, where the reading is OUTP minus OUTN as held by the T&H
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
| `make gds`, `make layout`, `make layout-png` | every drawn cell from `layout/CELL.tcl` into `build/layout/CELL.gds`; that and each cell's extraction with merged fingers into `build/reduced/CELL.spice`; `doc/ota_layout.png` |
| `make crossings` | the block benches at the crossed corners (`CROSSING_JOBS=8` for 8 cores) |

`.ci/run` installs make, patch, g++ and the Python packages, and checks that
ngspice, Icarus, Verilator, Magic, Netgen, KLayout, OpenROAD, Yosys and
`signoff` are installed (it cannot install those). It then builds, draws the three cells,
runs the tests and runs `signoff run` whole on every configuration in
`signoff/`, and prints the core time of the run from its run folders.
