# osaquad

osaquad is a second-order complex switched-capacitor sigma-delta modulator for the
low-IF receiver of a Bluetooth wearable, in IHP SG13G2 with 1.2 V sg13_lv devices. It
samples a complex input at 32 MHz and places both zeros of its noise transfer function
at P = j (8 MHz), so quantization noise is notched in the 7 to 9 MHz channel and left
in the image band. Each path has a 3-level quantizer and a 3-level DAC. Full scale is
the outer DAC level, 0.6 V differential. A 1/4 LSB test injection, cut from the DAC's
own unit array, lets self-test logic measure the noise transfer matrix for I/Q
calibration.

Every block is transistors. The first complex integrator, cint1, is drawn (layout/), passes
DRC and LVS, and every bench that instantiates it simulates its extracted netlist; the other
blocks are simulated as schematics with junction areas and estimated wire loads. The
mid-rail switches are bootstrapped, the test bits pass through the DAC's own units, and the
comparator is a StrongARM latch. The model and the self-test logic are still to come.

![cint1 layout](doc/cint1_layout.png)

The drawing of cint1 (262.6 x 343.5 um) places the capacitor array on top, the four switch
groups with the shared VCM bootstrap below it and the two OTAs at the bottom, the Q copy
mirrored about the I/Q axis. The array is one common-centroid pattern of 112 units in which
the I and Q units of every branch share a centroid, inside a ring of dummies. `make
picture` draws the figure above from the layout.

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

All figures below come from one CI sign-off run (`.ci/run` on a clean clone of commit
d786ab3 with an empty HOME, 8 cores, which runs `signoff run` on signoff/cint1.toml and on
signoff/osaquad.toml and leaves build/signoff/*/report.json). The rows whose benches
instantiate the first complex integrator (ota, settle, ratio, mod, startup and the project's
rows on them) simulate its extracted layout; the comparator, switch and supply benches
simulate schematics. The source column says which. Each row is run at tt, ss and ff (ota
and settle also at -20, 27 and 85 C each, the switch bench at -20 and 85 C), and the worst
figure is given with its corner. Rows not yet met, and every part not built yet, are
listed in signoff/pending, which CI prints.

| row | limit | figure | where | source | status |
|---|---|---|---|---|---|
| ota_gain | >= 60 dB | 60.09 dB (60.09 to 65.28) | ss 85 C | extracted | met |
| ota_pm | >= 55 deg | 81.1 deg (81.1 to 88.9) | ff 85 C | extracted | met |
| ota_cm_pm | >= 45 deg | 97.3 deg (97.3 to 99.1) | tt 27 C | extracted | met |
| settling | <= 14 ns | 14.28 ns (9.50 to 14.28); no figure at ff and tt 85 C | ss 27 C | extracted | missed |
| iq_ratio | <= 0.1 % | 0.138 % (0.101 to 0.138) | ss | extracted | missed |
| iq_ratio_random | sigma <= 0.25 % | 0.105 % over 30 samples | tt | extracted | met |
| sqnr_tt | >= 40 dB | 44.3 dB | tt | extracted | met |
| sqnr | >= 36 dB | 44.3 dB (44.3 to 47.6) | tt | extracted | met |
| power | <= 11 mW | 5.00 mW | tt | extracted | met |
| startup | <= 2 us | 0.50 us (0.34 to 0.50) | ss | extracted | met |
| model_sndr, agreement, lms, reset, flow rows | | not built yet | | | open |

The startup figure is counted from the end of the supply ramp of the startup bench, in which
every supply and reference ramps together over 200 ns, the 10 uA bias source is on from the
start, the inputs are held at VCM and the clock starts at the ramp's end.

The project adds rows of its own, judged in the same run. The drawn cint1 has its own
configuration (signoff/cint1.toml): DRC with zero errors, LVS matched and the extraction
checked for cint1, the OTA and both bootstraps, the row iq_ratio on cint1 alone (the same
figures as above), and a planted layout fault that LVS refuses.

| row | limit | figure | where | source | status |
|---|---|---|---|---|---|
| ota_pm_sample (sampling phase) | >= 55 deg | 84.9 deg (84.9 to 88.5) | ff -20 C | extracted | met |
| ota_cm_pm_sample | >= 45 deg | 87.5 deg (87.5 to 110.7) | ss -20 C | extracted | met |
| sample_error (plates against the held output when P1 falls) | <= 0.1 % | 0.25 % (0.20 to 0.25); no figure at ff and tt 85 C | tt -20 C | extracted | missed |
| inj_iq_ratio (I-to-Q error of the injection weights) | <= 0.1 % | 0.246 % (0.076 to 0.246) | ss | extracted | missed |
| switch_stress (any two terminals of a bootstrap device or main switch) | <= 1.32 V | 1.366 V (1.207 to 1.366) | ff -20 C | schematic | missed |
| supply_order (current into an unpowered VDDD) | <= 10 uA | 0.007 uA | ff | schematic | met |
| comparator_offset | sigma <= 2 mV | 3.64 mV over 30 samples | tt | schematic | missed |

The drawn first integrator misses four rows that its schematic met. Its array and channels
give each summing node 83 to 90 fF of wiring and each right plate 103 to 109 fF, against
the 4 and 10 fF that the schematic had assumed, and couplings of 0.02 to 0.4 fF from those
nodes to the DAC plates and inputs, which move between the phases. That charge enters the
summing nodes in P1, so the sampled error and the I-to-Q figures, which the ratio bench
fits with a linear recursion, read high, and the integrating phase's feedback factor
falls from 0.243 to 0.225, which takes the settling time at ss, 27 C past 14 ns. The settle
bench's steps come from the loop's own decisions, and at ff and at tt, 85 C its held W2Q
value is too small to judge, so those runs give no figure. Four repairs were made and
recorded (design failures 34 to 36). The OTA rows, start-up, the SQNR and the power are met
on the layout.

Two rows of the schematic blocks still miss after three recorded attempts each. At ff the
bootstraps' edges pass 1.32 V for a few tens of picoseconds (design failure 19), and the
comparator's offset misses its budget (design failures, 15).

The same run printed these further figures of the benches.

| figure | value | bench, corner |
|---|---|---|
| OTA gain at zero output, lowest | 62.34 dB | ota, ff 85 C |
| injection weight, I and Q (share of the DAC step) | 0.24995 and 0.25014 | ratio, tt |
| feedback factor of the integrating phase | 0.225 (0.243 on the schematic) | ota, tt 27 C |

The CI run took 49.9 min of wall-clock time (`.ci/run` exited with 2) and 234 CPU-minutes
in the simulations of its benches, plus about 7 for the planted faults and cint1's checks,
against the plan's 60 minutes and 230 CPU-minutes, which are meant for the whole
specification. The run failed on one item: the planted DAC fault aims at iq_ratio, which
the extracted integrator misses without it, so signoff could not judge the fault. That
item is now on the open-item list; the run was not repeated. Each whole-modulator
transient takes 28.6 to 35.2 CPU-minutes, against the 10-minute aim (design review record,
sections 3.2 and 4).

The blocks' shortest benches were also run once at crossed corners (slow devices at
1.32 V, fast devices at 1.08 V, skewed devices, and passives crossed against the devices),
outside CI, on the schematic of cint1. The figures and the four cases that failed there
are in the design review record, section 8; they were not repeated on the layout.

The spectrum of the typical whole-modulator transient of the CI run of commit c74912b on
the schematic (256-cycle Hann record, drawn by `python3 -m meas.plot` from its mod folder at
tt; `make demo` draws it from a fresh run) is shown below; it was not drawn again from the
layout's run.

![spectrum](doc/spectrum.png)

Noise is not part of these figures: ngspice's devices are silent in a transient, so the
SQNR above is quantization and circuit error only. The estimate of thermal noise from
.noise and kT/C comes with the model.

## 3 Supplies

VDDA must be applied before VCM, the references and the inputs, and removed after them.
VDDD may be applied or removed at any time while the rest is up, because every PMOS device
whose source is a reference, or a rail switched from one, sits in a well on VREFP. The
supply bench holds the current that the references and VCM push into an unpowered VDDD
(row supply_order, at most 10 uA). The other orders are not simulated. VCM applied with
VDDA off would forward-bias the wells of the OTA's CMFB reset switches, and inputs applied
with VREFP off would forward-bias the DAC's wells through its plates.

The start-up figure of section 2 holds for the startup bench's common ramp only, and it
moves with the ramp and the order of the supplies: in a design run outside CI, VDDA and the
bias ramped over 10 ns and then VCM and the references over the next 10 ns, as this section
asks, started more slowly than the common ramp.

IBIAS takes 10 uA into the pin from a current source on VDDA, the value of every bench;
other currents are not characterized. The pin is an NMOS diode to VSS whose current every
OTA mirrors.

## 4 Use

The project needs `signoff`, a sign-off tool, on the PATH, together with ngspice 45, Magic,
KLayout's Python module and the IHP SG13G2 kit under PDK_ROOT; they come with the machine
image and are not installed by the project. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
the pending list.

| command | what it does |
|---|---|
| `make demo` | runs the typical whole-modulator transient, prints its SQNR and writes doc/spectrum.png |
| `make layout` | draws cint1 and its pieces into build/layout, extracts cint1 with Magic and writes the netlist that the benches simulate (build/layout/cint1.spice, the gate fingers of each transistor joined) |
| `make picture` | writes doc/cint1_layout.png from the layout |
| `make test` | runs everything that CI runs: the measurement tests, the layout, `signoff run` on signoff/cint1.toml and on signoff/osaquad.toml, then prints signoff/pending |
| `make crossed` | runs each block's shortest bench at the crossed corners of benches/crossed.toml, a design run outside CI |

`.ci/run` installs the Python packages it uses and calls `make test`.

## 5 Files

| folder | contents |
|---|---|
| cells/ | one subcircuit a file: clkgen, bias, ota, bootsw, bootvcm, cint1, cint2, strongarm, quant, dac and the top osaquad |
| benches/ | ngspice decks: ota, settle, ratio, mod, startup, comparator, switch, supply, and design benches for the clock generator and the comparator decisions in the loop (decide); crossed.toml, the configuration of the crossed-corner runs |
| layout/ | the drawing of cint1 (cint1.py with its pieces ota.py, boot.py and caps.py, on the kit helpers of kit.py), the join of the extracted fingers (merge.py) and the picture (plot.py) |
| meas/ | numpy measurements read by the benches' post steps |
| tests/ | pytest tests of the measurements, and the planted faults (faults/) |
| signoff/ | the configurations (osaquad.toml for the rows, cint1.toml for the drawn integrator), the locked limits, the cells and benches that the row configurations share, and the pending list |
| doc/ | the design review record, the design failures and plots |
