# osaquad

osaquad is a second-order complex switched-capacitor sigma-delta modulator for the
low-IF receiver of a Bluetooth wearable, in IHP SG13G2 with 1.2 V sg13_lv devices. It
samples a complex input at 32 MHz and places both zeros of its noise transfer function
at P = j (8 MHz), so quantization noise is notched in the 7 to 9 MHz channel and left
in the image band. Each path has a 3-level quantizer and a 3-level DAC. Full scale is
the outer DAC level, 0.6 V differential. A 1/4 LSB test injection, cut from the DAC's
own unit array, lets self-test logic measure the noise transfer matrix for I/Q
calibration.

Every block is transistors, simulated as a schematic with junction areas and estimated
wire loads. The mid-rail switches are bootstrapped, the test bits pass through the DAC's
own units, and the comparator is a StrongARM latch. Before the first complex integrator is
drawn, its core was repaired once more: each bootstrap holds its bottom plate at the input
on the rising edge, the OTA keeps 60 dB of gain over the output swing that the loop uses,
and the PMOS devices on reference rails sit in wells on VREFP. The layout of the first
complex integrator, the model and the self-test logic are still to come.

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
c74912b with an empty HOME, 8 cores, which runs `signoff run signoff/osaquad.toml` and
leaves build/signoff/osaquad/report.json). Every figure is simulated from the schematic,
since nothing is drawn yet. Each row is run at tt, ss and ff (ota and settle also at -20,
27 and 85 C each, the switch bench at -20 and 85 C), and the worst figure is given with its
corner. The OTA's gain is the lowest incremental DC gain over +-0.3 V of differential
output. Rows not yet met, and every part not built yet, are listed in signoff/pending,
which CI prints.

| row | limit | figure | where | source | status |
|---|---|---|---|---|---|
| ota_gain | >= 60 dB | 60.7 dB (60.7 to 65.3) | ss 85 C | schematic | met |
| ota_pm | >= 55 deg | 71.5 deg (71.5 to 90.0) | ff -20 C | schematic | met |
| ota_cm_pm | >= 45 deg | 89.5 deg (89.5 to 91.8) | ff -20 C | schematic | met |
| settling | <= 14 ns | 10.5 ns (6.9 to 10.5) | ss 85 C | schematic | met |
| iq_ratio | <= 0.1 % | 0.010 % (0.004 to 0.010) | ss | schematic | met |
| iq_ratio_random | sigma <= 0.25 % | 0.136 % over 30 samples | tt | schematic | met |
| sqnr_tt | >= 40 dB | 44.1 dB | tt | schematic | met |
| sqnr | >= 36 dB | 44.1 dB (44.1 to 46.8) | tt | schematic | met |
| power | <= 11 mW | 4.95 mW | tt | schematic | met |
| startup | <= 2 us | 0.50 us (0.34 to 0.50) | ss | schematic | met |
| model_sndr, agreement, lms, reset, flow rows | | not built yet | | | open |

The project adds rows of its own, judged in the same run.

| row | limit | figure | where | source | status |
|---|---|---|---|---|---|
| ota_pm_sample (sampling phase) | >= 55 deg | 85.7 deg (85.7 to 92.6) | ff 85 C | schematic | met |
| ota_cm_pm_sample | >= 45 deg | 80.7 deg (80.7 to 100.6) | ss -20 C | schematic | met |
| sample_error (plates against the held output when P1 falls) | <= 0.1 % | 0.099 % (0.012 to 0.099) | ss -20 C | schematic | met |
| inj_iq_ratio (I-to-Q error of the injection weights) | <= 0.1 % | 0.007 % (0.003 to 0.007) | ss | schematic | met |
| switch_stress (any two terminals of a bootstrap device or main switch) | <= 1.32 V | 1.366 V (1.207 to 1.366) | ff -20 C | schematic | missed |
| supply_order (current into an unpowered VDDD) | <= 10 uA | 0.007 uA | ff | schematic | met |
| comparator_offset | sigma <= 2 mV | 3.64 mV over 30 samples | tt | schematic | missed |

Two rows miss after three recorded attempts each. At ff the bootstraps' edges still pass
1.32 V for a few tens of picoseconds, through four small mechanisms that design failure
19 lists, and the switch bench reads 1.25 V at ss and 1.31 V at tt. The comparator's
offset misses its budget (design failures, 15): a faster sizing reached 2.91 mV but
decided against its input more often in the loop, and 2 mV would cost a decision time of
about 1.6 ns at ss. The OTA meets its gain row by 0.7 dB at ss, 85 C, and the sampled
error keeps 0.001 points of margin at ss, -20 C (design failures, 23, 24 and 28).

The SQNR at tt reads 44.1 dB, against 47.3 dB in the CI run of commit 81cda79 before these
repairs and 49.3 dB for the ideal loop on the same record. The 256-cycle estimate spreads
by about 2 dB over tone phase, and the change has not been attributed.

The same run printed these further figures of the benches.

| figure | value | bench, corner |
|---|---|---|
| OTA gain at zero output, lowest | 62.37 dB | ota, ss 85 C |
| injection weight, I and Q (share of the DAC step) | 0.25001 and 0.25002 | ratio, tt |
| image level (noise in the image band, 256 points) | -12.8 dBc | mod, tt |

The CI run took 39.9 min of wall-clock time and 208 CPU-minutes, within the plan's 60
minutes and 230 CPU-minutes, which are meant for the whole specification. Each
whole-modulator transient takes 28.2 to 31.6 CPU-minutes, against the 10-minute aim,
which stays on the open-item list after three recorded attempts (design review record,
sections 3.2 and 4).

The blocks' shortest benches were also run once at crossed corners (slow devices at
1.32 V, fast devices at 1.08 V, skewed devices, and passives crossed against the devices),
outside CI. The figures and the four cases that failed there are in the design review
record, section 8.

The spectrum of this CI run's typical whole-modulator transient (256-cycle Hann record,
drawn by `python3 -m meas.plot` from its mod folder at tt; `make demo` draws it from a fresh
run) is shown below.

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

## 4 Use

The project needs `signoff`, a sign-off tool, on the PATH, together with ngspice 45 and
the IHP SG13G2 kit under PDK_ROOT; they come with the machine image and are not
installed by the project. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
the pending list.

| command | what it does |
|---|---|
| `make demo` | runs the typical whole-modulator transient, prints its SQNR and writes doc/spectrum.png |
| `make test` | runs everything that CI runs: the measurement tests, then `signoff run` on signoff/osaquad.toml, then prints signoff/pending |
| `make crossed` | runs each block's shortest bench at the crossed corners of benches/crossed.toml, a design run outside CI |

`.ci/run` installs the Python packages it uses and calls `make test`.

## 5 Files

| folder | contents |
|---|---|
| cells/ | one subcircuit a file: clkgen, bias, ota, bootsw, bootvcm, cint1, cint2, strongarm, quant, dac and the top osaquad |
| benches/ | ngspice decks: ota, settle, ratio, mod, startup, comparator, switch, supply, and design benches for the clock generator and the comparator decisions in the loop (decide); crossed.toml, the configuration of the crossed-corner runs |
| meas/ | numpy measurements read by the benches' post steps |
| tests/ | pytest tests of the measurements |
| signoff/ | the configuration, the locked limits, the cells and benches that both configurations use, and the pending list |
| doc/ | the design review record, the design failures and plots |
