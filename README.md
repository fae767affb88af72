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
| bias | `cells/bias.spice` | beta multiplier on rppd, start-up, power-down, VBP and VBPC decoupled to VDDA (30 and 5 pF) with a fast-charge twin while TIE is high, half-circuit replica for VCMB |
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
clone of main at the commit "Bias: VBPC copies of the fast-charge twin at 1.8u
fingers, so VBPC leaves TIE within 15 mV of the core's level at every corner
(8 to 20 mV above it with 2.2u), and the kick sense at eight units of the 2.2u
VBPC diode; the wake-up reading at ss with bcs passives was 1.07% off". The channel benches simulate the OTA, the switch network and the
T&H from their extracted layouts (Magic's extraction with parallel fingers
merged, `chemcap/reduce.py`), and the bias and the phase generator from their
schematics. signoff's own table calls the channel figures "schematic",
because two blocks are not drawn. The benches run at tt (1.2 V, 27 C),
slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 85 C), the noise bench
at 85 C at each corner, and the two low-supply rows at fast_hot with VDDA at
1.08 V. All four configurations ended SIGNOFF PASS. The clone had no lock
folder beside it, so the lock check printed N/A; `signoff lock` in the work
tree printed LOCK PASS.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| gain | 8.5 to 11.5 mV/fF | 9.97 | 9.53 | 10.42 | steps |
| function_tt | at most 2.0 fF | 0.93 | - | - | steps |
| function | at most 0.5 fF | 0.277 | 0.244 | 0.293 | steps |
| power | at most 240 uW | 127.9 | - | - | steps |
| wakeup | at most 5 us | 4.626 | 4.626 | 4.626 | wake |
| wakeup_low_supply (VDDA 1.08 V) | at most 5 us | - | - | 4.626 | wake |
| pd_current, VDDA alone | at most 100 nA | 3.3 | 1.2 | 64.4 | wake |
| noise (85 C, estimate from .noise and kT/C) | at most 0.2 fF rms | 0.189 | 0.185 | 0.197 | noise |
| stability_dm, worst of auto-zero and amplify | at least 60 deg | 73.8 | 73.3 | 71.1 | stability |
| stability_cm, worst of three configurations | at least 45 deg | 78.8 | 70.0 | 79.7 | stability |
| startup | at most 2 us | 1.42 | 1.52 | 1.27 | startup |
| psrr, worse end of the span, worst to best of 10 samples | at least 45 dB | 49.2 to 53.3 | 52.9 to 57.9 | 46.6 to 50.1 | psrr |
| psrr_low_supply (VDDA 1.08 V), worst to best of 10 samples | at least 45 dB | - | - | 47.7 to 55.2 | psrr |
| offset, 30 samples, mean +/- 3 sigma | +/-2.5 fF | -2.22 to +1.45 | - | - | offset |
| model_gain, model against transistors | -2 to +2 % | -0.51 | -0.32 | -0.36 | model |
| model_gain_window, the model's own gain | 8.5 to 11.5 mV/fF | 9.89 | 9.45 | 10.35 | model |
| summing_shift (85 C) | -90 to +90 mV | +4.5 | -18.9 | +30.4 | noise |
| phasegen_gap | at least 0.3 ns | 1.207 | 1.886 | 0.933 | phasegen_tr |
| phasegen_pd | at most 40 nA | 1.8 | 0.5 | 28.0 | phasegen_tr |
| logic_bench, logic_reset | 0 failures, 0 unknown | 0, 0 | - | - | logic |
| flow_setup, flow_hold (worst of slow and fast, 5% derate) | at least 0 ns | 8.90, 0.143 | - | - | flow |
| flow_route | 0 violations | 0 | - | - | flow |

The psrr bench holds a full-scale reading of each sign (-25 and +25 fF) and
gives the worse. The worse end was -25 fF in 33 of the 40 samples of this run,
and +25 fF in the worst sample of psrr_low_supply (sample 9, 47.7 dB). The
pd_current row counts VDDA alone: the channel also draws from VDDD (level
shifters) and from the four references while it sleeps, and the sequencer's
VDDD leakage at 85 C is larger than the row's figure (`doc/datasheet.rst`).

Two stretch rows are missed. PSRR (55 dB) is missed by 24 of the 30 samples
(10 at tt, 4 at slow_cold, 10 at fast_hot), the worst at 46.6 dB (fast_hot
sample 6). Nonlinearity on the model (0.5% of full scale) reads 0.67, 0.64
and 0.70% at tt, slow_cold and fast_hot, because the part of the
summing-node shift that follows the cell difference bows the transfer. Both
stand in `signoff/pending`.

The drawn blocks alone, with the other blocks' schematics as the benches'
fixtures (each configuration also passes KLayout DRC, LVS and the
capacitance-only extraction):

| Configuration | Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| ota | a0, open-loop gain at 10 Hz | at least 70 dB | 76.6 | 76.0 | 73.9 |
| ota | az_gain, auto-zero loop gain at 10 Hz | at least 70 dB | 77.0 | 77.8 | 72.8 |
| ota | cascode_margin (cascode_margin_fast_hot at fast_hot) | at least 40 mV (10 mV) | 76.8 | 91.6 | 29.5 |
| ota | ota_offset, 30 samples, mean +/- 3 sigma | +/-3 mV | -2.24 to +2.66 | - | - |
| ota | fold_balance, fold_clock, input_output | at most 2, 0.1, 0.1 fF | 0.980, 0.0051, 0 | - | - |
| swnet | charge_gain | 8.5 to 11.5 mV/fF | 9.97 | 9.52 | 10.46 |
| tnh | gain (T&H factor) | at least 0.965 | 0.9701 | 0.9708 | 0.9687 |
| tnh | settling | at most 1250 ns | 979 | 1175 | 887 |
| tnh | pedestal | +/-1 mV | -0.0015 | +0.0005 | -0.0034 |
| tnh | droop over 8 us | at most 1000 uV | 2.7 | 1.4 | 27.6 |

The planted faults:

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/baseline_cap_decade.patch` | P-side baseline capacitor typed a decade wide | summing_shift row (-256 to -296 mV) |
| `tests/faults/baseline_reference_vicm.patch` | baseline precharge wired to VICM in place of VBH at the channel level | model_gain row (+26.8 to +28.3%) |
| `tests/faults/feedback_cap_80f.patch` | both feedback capacitors typed for 80 fF | model_gain_window row (6.34 to 7.01 mV/fF) |
| `tests/faults/short_wake_precharge.patch` | wake-up precharge one cycle short in the sequencer | logic bench (9 failures) |
| `tests/faults/pair_finger_gate.patch` | one input-pair finger strapped to the other input | LVS of the OTA |
| `tests/faults/tnh_crossing_open.patch` | the N bottom-plate link of the hold array left open | LVS of the T&H |

The whole `.ci/run` named above took 1683 s on 8 cores, and its run folders
add up to 188.9 core-minutes (chemcap 179.5, ota 4.1, swnet 2.2, tnh 3.2),
printed at the end of the run by `python3 -m chemcap.core_time`. The psrr
bench, with two runs of the deck for each of its 40 samples, takes 73 of
them. The longest single run was the steps bench at slow_cold, 4.1 minutes.
The run of the previous commit, whose channel differs only in the twin's VBPC
copies and kick sense, took 1303 s and 143.2 core-minutes, each of its runs
about 30% shorter. Timed alone afterwards, the offset bench at tt took 82 s
with either version of the bias, so the difference is the machine's speed.

The crossings of the corners (slow and cold, fast and hot at 1.08 V, passives
against transistors, VDDD against VDDA) are run by `make crossings` outside
CI, and `doc/crossings.rst` records them for this revision.
`doc/datasheet.rst` is the IP's datasheet.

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
| `make crossings` | the block benches and the wake bench at the crossed corners, and the channel's psrr and steps with fast devices at 85 C and VDDA 1.08 V (`CROSSING_JOBS=8` for 8 cores) |

`.ci/run` installs make, patch, g++ and the Python packages, and checks that
ngspice, Icarus, Verilator, Magic, Netgen, KLayout, OpenROAD, Yosys and
`signoff` are installed (it cannot install those). It then builds, draws the three cells,
runs the tests and runs `signoff run` whole on every configuration in
`signoff/`, and prints the core time of the run from its run folders.
