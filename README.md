# osaquad

osaquad is a second-order complex switched-capacitor sigma-delta modulator for the
low-IF receiver of a Bluetooth wearable, in IHP SG13G2 with 1.2 V sg13_lv devices. It
samples a complex input at 32 MHz and places both zeros of its noise transfer function
at P = j (8 MHz), so quantization noise is notched in the 7 to 9 MHz channel and left
in the image band. Each path has a 3-level quantizer and a 3-level DAC. Full scale is
the outer DAC level, 0.6 V differential. A 1/4 LSB test injection, cut from the DAC's
own unit array, lets self-test logic measure the noise transfer matrix for I/Q
calibration.

This is the first whole circuit: every block is first-cut transistors, simulated as a
schematic with junction areas and estimated wire loads. Corners, mismatch and layout
are polished later.

## 1 Block diagram

The loop is the feedforward structure of Fig. 3(b) of "Cascaded Complex ADCs With
Adaptive Digital Calibration for I/Q Mismatch" (IEEE TCAS-I, 2008), with delaying
complex integrators built from cross-coupled real integrators (Section VI-B there).

```
             +------------------- X (feedforward, weight 1) ------------------+
             |                                                                |
  X = XI+jXQ |   +-----------+  W1   +-----------+  W2                         v
  -----------+-->|   cint1   |------>|   cint2   |------> quant I, quant Q --> YI, YQ
  (1 kOhm)       | b1 = 0.5  |   |   | b2 = 0.5  |          (2 : 7 : 8,       (thermometer,
                 | P = j     |   |   | P = j     |           +-0.5 LSB)        2 bits a path)
                 +-----------+   |   +-----------+               |
                       ^         +----- (a1/b1) P W1 -------->---+
                       |                                         |
                       +---------- dac: Y + T/4 <----------------+
                                   (TEN, TI, TQ)
  clkgen: CLK -> P1, P1D, P2, P2D, complements, CKC     bias: IBIAS -> VCMI and OTA lines
```

The quantizer input is V = X + 3.5 P W1 + 4 P^2 W2 (a1 = 1.75, a2 = 1). Every sign of
P is a crossing of differential wires.

## 2 Results

All figures below come from one CI sign-off run (`.ci/run` on a clean clone, 8 cores,
which runs `signoff run signoff/osaquad.toml` and leaves
build/signoff/osaquad/report.json), and are simulated from the schematic, since nothing is
drawn yet. Each row is run at tt, ss and ff (ota and settle also at -20, 27 and 85 C
each), and the worst figure is given with its corner. Rows not yet met, and every part
not built yet, are listed in signoff/pending, which CI prints.

| row | limit | figure | where | status |
|---|---|---|---|---|
| ota_gain | >= 60 dB | 62.2 dB (62.2 to 65.5) | ff 85 C | met |
| ota_pm | >= 55 deg | 81.6 deg (81.6 to 95.8) | ff -20 C | met |
| ota_cm_pm | >= 45 deg | 83.7 deg (83.7 to 87.0) | ff -20 C | met |
| settling | <= 14 ns | 14.1 to 17.6 ns at tt, 8.6 to 10.5 ns at ff, 33.0 to 44.5 ns at ss, none at ss -20 C | tt, ss | missed |
| iq_ratio | <= 0.1 % | 0.051 % at tt, 0.015 % at ff, 15.0 % at ss | ss | missed |
| iq_ratio_random | sigma <= 0.25 % | 0.096 % over 30 samples | tt | met |
| sqnr_tt | >= 40 dB | 44.4 dB | tt | met |
| sqnr | >= 36 dB | 44.4 dB at tt, 45.5 dB at ff, 23.4 dB at ss | ss | missed |
| power | <= 11 mW | 2.21 mW | tt | met |
| startup | <= 2 us | 0.19 us (0.12 us at tt and ff) | ss | met |
| model_sndr, agreement, lms, reset, flow rows | | not built yet | | open |

The misses at ss and the settling tail at tt share a likely cause: the transmission gates
that return the branch plates to VCM run at mid-rail, where they reach 7.3 kOhm at ss and
-20 C. They are listed in signoff/pending with their figures.

The typical SQNR is met, but by a figure that depends on the simulator's numerical noise.
The comparators miss about 4% of their decisions at tt, because the quantizer's input is
erased 0.70 ns after they fire (decide bench, typical, design failure 8), and copies of
the same run at other tolerances gave 38.3 to 45.0 dB. The plan's loop with ideal blocks
gives 49.3 dB on the same record ("Design review of the osaquad plan", section "Review of
the first circuit", R3-6).
The fix changes the quantizer's timing, and its review is recorded in
doc/design_review.rst.

The same run printed these further figures of the benches.

| figure | value | bench, corner |
|---|---|---|
| tail headroom of the OTA input pair (Vds - Vdsat) | 182 to 496 mV, 190 mV at ss -20 C | ota, all |
| injection weight, I and Q (share of the DAC step) | 0.2502 and 0.2500 | ratio, tt |
| signal level at the output | -6.15 dBFS | mod, tt |
| image level (noise in the image band, 256 points) | -17.3 dBc | mod, tt |

The latest CI run took 26 min of wall-clock time and 116 CPU-minutes. Each
whole-modulator transient takes 20 to 22 CPU-minutes, above the 10-minute aim. After three recorded
attempts the aim stays on the open-item list (design review record, section 3.2).

The spectrum of the typical run (`make demo`, mod bench at tt, 256-cycle Hann record)
is shown below.

![spectrum](doc/spectrum.png)

Noise is not part of these figures: ngspice's devices are silent in a transient, so the
SQNR above is quantization and circuit error only. The estimate of thermal noise from
.noise and kT/C comes with the model.

## 3 Use

The project needs `signoff`, a sign-off tool, on the PATH, together with ngspice 45 and
the IHP SG13G2 kit under PDK_ROOT; they come with the machine image and are not
installed by the project. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
the pending list.

| command | what it does |
|---|---|
| `make demo` | runs the typical whole-modulator transient, prints its SQNR and writes doc/spectrum.png |
| `make test` | runs everything that CI runs: the measurement tests, then `signoff run` on signoff/osaquad.toml, then prints signoff/pending |

`.ci/run` installs the Python packages it uses and calls `make test`.

## 4 Files

| folder | contents |
|---|---|
| cells/ | one subcircuit a file: clkgen, bias, ota, cint1, cint2, strongarm, quant, dac and the top osaquad |
| benches/ | ngspice decks: ota, settle, ratio, mod, startup, and design benches for the clock generator, the comparator and the comparator decisions in the loop (decide) |
| meas/ | numpy measurements read by the benches' post steps |
| tests/ | pytest tests of the measurements |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review record, the design failures and plots |
