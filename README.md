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

The figures below come from the schematic (no layout yet) and name the run that made
them. Rows not yet met, and every part not built yet, are listed in signoff/pending,
which CI prints.

RESULTS_TABLE

## 3 Use

The project needs `signoff`, the sign-off command of this workplace, on the PATH,
together with ngspice 45 and the IHP SG13G2 kit under PDK_ROOT. Only a run whose last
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
| benches/ | ngspice decks: ota, settle, ratio, mod, startup, and block benches for the clock generator and comparator |
| meas/ | numpy measurements read by the benches' post steps |
| tests/ | pytest tests of the measurements |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review record, the design failures and plots |
