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

## Results

Every figure below was printed by the whole `signoff run` of `.ci/run` on a
fresh clone of main, at the commit "Design notes: say under which load the
run times were taken". The OTA is simulated extracted from its layout in every
bench, and the other blocks from their schematics. signoff's own
table calls these figures "schematic", because only one block is drawn. The
benches run at tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff,
1.32 V, 85 C), and the noise bench runs at 85 C at each corner.
`signoff/chemcap.toml` ended SIGNOFF OPEN, open only on the model and flow
rows, which are not built yet and stand in `signoff/pending`. That clone had
no lock folder beside it, so the lock check printed N/A there.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| gain | 8.5 to 11.5 mV/fF | 9.77 | 9.26 | 10.35 | steps |
| function_tt | at most 2.0 fF | 1.12 | - | - | steps |
| function | at most 0.5 fF | 0.283 | 0.256 | 0.320 | steps |
| power | at most 240 uW | 121.9 | - | - | steps |
| wakeup | at most 5 us | 4.375 | 4.375 | 4.375 | wake |
| pd_current | at most 100 nA | 2.8 | 1.0 | 50.1 | wake |
| noise (85 C, estimate from .noise and kT/C) | at most 0.2 fF rms | 0.184 | 0.188 | 0.181 | noise |
| stability_dm | at least 60 deg | 81.5 | 81.1 | 74.3 | stability |
| stability_cm | at least 45 deg | 77.8 | 60.7 | 76.2 | stability |
| startup | at most 2 us | 1.34 | 1.47 | 1.16 | startup |
| psrr, worst to best of 10 samples | at least 45 dB | 54.8 to 61.4 | 59.1 to 69.0 | 52.1 to 56.4 | psrr |
| offset, 30 samples, mean +/- 3 sigma | +/-2.5 fF | -1.68 to +1.53 | - | - | offset |
| logic_bench, logic_reset | 0 failures, 0 unknown | 0, 0 | - | - | logic |

The PSRR stretch row (55 dB) is missed at tt and fast_hot: 7 of the 30 samples
lie below 55 dB, the worst at 52.1 dB (fast_hot sample 8). The noise row
holds, but without the 10% margin that we aimed for. The trials are in
`doc/design_notes.rst`.

`signoff/ota.toml` signs off the drawn OTA alone. It ended SIGNOFF PASS, with
no KLayout DRC error, an LVS match, the capacitance-only extraction
(755 fF of wiring, 26,922 um2) and the planted layout fault caught by LVS. Its
one row, on the extracted OTA with the bias schematic as the bench's fixture:

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| a0, OTA open-loop gain at 10 Hz | at least 70 dB | 77.7 | 76.8 | 70.6 | ota_ol |

The planted circuit fault (`tests/faults/baseline_cap_decade.patch`, the
P-side baseline capacitor typed a decade wide) is caught by the noise row.

The crossings of the corners (slow and cold, fast and hot at 1.08 V, passives
against transistors, VDDD against VDDA) are run by `make crossings` outside CI,
and `doc/crossings.rst` records them. Every row of the channel holds there.
The OTA's open-loop gain falls to 67.3 dB at fast_hot with VDDA at 1.08 V,
which stands in `signoff/pending`.

Benchmark figures, not gates: the whole `.ci/run` took 1175 s on 8 cores.
The longest ngspice runs inside it, one thread each under the 8-way load, are
the offset samples (three conversions each) and the steps bench.

## Setup and run

The project needs ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus
Verilog, Magic, Netgen and KLayout, Python 3 with the packages in
`requirements.txt`, and `signoff`, the project's sign-off tool. Only a last
line of SIGNOFF PASS from `signoff run` is signed off.

```
python3 -m pip install -r requirements.txt && make rtl layout
make sim BENCH=steps CORNER=tt
```

The second command runs the staircase at the typical corner and prints the
readings. The tests run with

```
make test
```

and `.ci/run` installs the tools, builds, draws the OTA, tests and runs
`signoff run` whole on `signoff/chemcap.toml` and `signoff/ota.toml`.

`make layout` draws the OTA into `build/layout/ota.gds`, and `make layout-png`
draws `doc/ota_layout.png` from it. `make crossings` runs the block benches at
the crossed corners (29 minutes with `CROSSING_JOBS=8`) and fails at the end
if any case missed a row or did not run.
