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
| bias | `cells/bias.spice` | beta multiplier on rppd, start-up, power-down, half-circuit replica for VCMB |
| ota | `cells/ota.spice` | PMOS-input folded cascode, regulated NMOS cascodes, dual-reference SC CMFB (`ota_core`, `ota_cmfb`) |
| swnet | `cells/swnet.spice` | S_pre, S_sh, S_bh, S_bl, S_az, S_fr, S_fo per side, C_b = 250 fF, Cf = 60 fF |
| phasegen | `cells/phasegen.spice` | VDDD to VDDA level shifters, non-overlap generator, switch drivers |
| tnh | `cells/tnh.spice` | bottom-plate T&H, C_h = 3 pF per side, outputs on the bottom plates |
| sequencer | `rtl/chemcap_sequencer.sv` | 4 MHz, 40-cycle conversion, wake-up, HOLD, VALID |
| top | `cells/chemcap_channel.spice` | wiring and estimated wire loads |

## Results

Every figure below is from the schematic (no layout is drawn yet), printed by
the whole `signoff run signoff/chemcap.toml` of `.ci/run` on a fresh clone,
which ended SIGNOFF OPEN. The benches run at tt (1.2 V, 27 C), slow_cold (ss,
1.08 V, 0 C) and fast_hot (ff, 1.32 V, 85 C); the noise bench runs at 85 C at
each corner.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| gain | 8.5 to 11.5 mV/fF | 9.76 | 9.27 | 10.27 | steps |
| function_tt | at most 2.0 fF | 1.13 | - | - | steps |
| function | at most 0.5 fF | 0.273 | 0.253 | 0.294 | steps |
| power | at most 240 uW | 121.0 | - | - | steps |
| wakeup | at most 5 us | 4.375 | 4.375 | 4.375 | wake |
| pd_current | at most 100 nA | 2.22 | 0.89 | 45.7 | wake |
| noise (85 C, estimate from .noise and kT/C) | at most 0.2 fF rms | 0.185* | 0.188* | 0.184* | noise |
| stability_dm | at least 60 deg | 78.3 | 75.1 | 70.9 | stability |
| stability_cm | at least 45 deg | 74.5 | 56.4 | 73.8 | stability |
| startup | at most 2 us | 1.05 | 1.27 | 0.79 | startup |
| offset, 30 samples, mean +/- 3 sigma | +/-2.5 fF | -1.96 to +1.45* | - | - | offset |
| psrr, 10 samples a corner | at least 45 dB | 35.9 to 39.8, missed | 39.7 to 44.5, missed | 34.1 to 38.6, missed | psrr |
| logic_bench, logic_reset | 0 failures, 0 unknown | 0, 0 | - | - | logic |

The figures marked * come from later `signoff sim` runs, made after the noise
bench began to measure the charge that S_az freezes and the offset bench began
to divide by its own measured gain (`signoff sim signoff/chemcap.toml noise
--corner C -j1` at each corner, and `signoff sim signoff/chemcap.toml offset
--corner tt --samples 30 -j2`). `doc/design_notes.rst` describes both. The
noise row holds, but without the 10% margin we aim for.

The crossings of the corners (slow and cold, fast and hot at 1.08 V, passives
against transistors, VDDD against VDDA) are run by `make crossings` outside CI,
and `doc/crossings.rst` records them. Every row holds there.

The PSRR row is missed and stands in `signoff/pending`, with its cause (VBP
tracks VDDA to only 93% at 1 MHz) and the fixes tried; see
`doc/design_notes.rst`. The model and flow rows are not built yet and stand
there too.

The steps bench at tt reads the staircase -25, -12.5, 0, +12.5, +25, -25 fF as
-248.0, -123.0, 0.0, +120.5, +238.7 and -248.3 mV. The block benches, run with
`signoff sim` outside the whole run, give at tt an OTA open-loop gain of
79.0 dB and 21.8 MHz of unity-gain bandwidth at 90.5 uA, and over 30 mismatch
samples an OTA input offset of 0.80 mV sigma (`ota_ol`); a T&H gain of 0.979
and 110 ns tracking settling (`tnh_tr`); and non-overlap gaps of at least
1.35 ns at tt. With the supplies crossed, `phasegen_tr` gives gaps of at least
1.02 ns and 27.5 nA of phase generator leakage in power-down at fast_hot with
VDDD at 1.08 V, and gaps of at least 2.09 ns at slow_cold with VDDD at 1.32 V.

Benchmark figures, not gates: the whole `.ci/run` took 673 s on 8 cores, of
which `signoff run` took 666 s. Wall time of each ngspice run inside it, one
thread each under the 8-way load: steps 251 to 331 s, wake 115 to 135 s, an
offset sample 49 to 64 s, a PSRR sample 49 to 80 s, stability 5 to 7 s, noise
and startup 3 to 4 s.

## Setup and run

The project needs ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus
Verilog, Python 3 with the packages in `requirements.txt`, and `signoff`, the
project's sign-off tool. Only a last line of SIGNOFF PASS from `signoff run` is
signed off.

```
python3 -m pip install -r requirements.txt && make rtl
make sim BENCH=steps CORNER=tt
```

The second command runs the staircase at the typical corner and prints the
readings. The tests run with

```
make test
```

and `.ci/run` installs the tools, builds, tests and runs
`signoff run signoff/chemcap.toml` whole.

`make crossings` runs the block benches at the crossed corners (about 14
minutes on two cores) and fails at the end if any case missed a row or did not
run.
