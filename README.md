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

Every figure below is from the schematic, printed by `signoff sim
signoff/chemcap.toml BENCH --corner tt` on the present cells. The slow_cold and
fast_hot corners have not been run yet.

| Row | Limit | Figure | Corner | Bench |
|---|---|---|---|---|
| gain | 8.5 to 11.5 mV/fF | 9.76 mV/fF | tt | steps |
| function_tt | at most 2.0 fF | 1.13 fF | tt | steps |
| function | at most 0.5 fF | 0.272 fF | tt | steps |
| power | at most 240 uW | 121.0 uW | tt | steps |
| wakeup | at most 5 us | 4.375 us | tt | wake |
| pd_current | at most 100 nA | 2.58 nA | tt | wake |
| noise | at most 0.2 fF rms | 0.147 fF rms (estimate from .noise and kT/C) | tt, 85 C | noise |
| stability_dm | at least 60 deg | 64.9 deg | tt | stability |
| stability_cm | at least 45 deg | 64.2 deg | tt | stability |
| startup | at most 2 us | 1.05 us | tt | startup |
| psrr | at least 45 dB | 36.6 dB worst, missed (8 of 10 samples ran) | tt | psrr |
| offset | +/-2.5 fF at 3 sigma | not run on the present cells | tt | offset |

The steps bench at tt reads the staircase -25, -12.5, 0, +12.5, +25, -25 fF as
-247.9, -123.0, 0.0, +120.5, +238.7 and -248.3 mV. The block benches at tt give
an OTA open-loop gain of 79.0 dB and 21.8 MHz of unity-gain bandwidth at
90.5 uA (`ota_ol`), a T&H gain of 0.979 and 110 ns tracking settling
(`tnh_tr`), and non-overlap gaps of at least 1.35 ns with 1.8 nA of phase
generator leakage in power-down (`phasegen_tr`). Open rows stand in
`signoff/pending`.

Bench CPU time at tt, one thread each, as a benchmark and not a gate: steps
4 min 17 s, wake 2 min 39 s, a PSRR sample about 4 min, phasegen_tr 64 s,
tnh_tr 48 s, stability 27 s, noise 5 s, startup 5 s. The whole CI run has not
been timed yet.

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
