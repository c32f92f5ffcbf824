.. ---------------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=========================
osaquad design failures
=========================

Each note gives what was seen, its cause and the fix. Figures name the run that
showed them.

1 Loop started overloaded from the fallback operating point
===========================================================

The first whole-loop transient (typical, capacitors and switches of this design with
stand-in OTAs and comparators) began with W1 near 1.5 V and W2 near 2.1 V
differential, and took about 25 cycles to recover. ngspice found no DC operating
point, because the OTA summing nodes and the shorted plate pairs in the integrating
phase touch only capacitors and gates, and its transient fallback left the
integrators charged at random. The loop overloaded the 3-level quantizer from that
state. A shunt on every node (`rshunt`) gives a DC solution with empty integrators.
With the transistor OTAs, whose gate leakage is tens of picoamperes, 1 TOhm still
left no solution and 100 GOhm did, so the sign-off options carry `rshunt=1e11`, which
acts over tens of milliseconds and not within a run. The same run then started with W1
within 0.25 V.

2 Shorted plate pairs dragged the summing nodes to ground
=========================================================

The first whole-modulator transient with transistor OTAs (typical, 288 cycles,
schematic, trapezoidal integration) gave 26.5 dB SQNR. A 48-cycle run of the same deck
showed why. The integrator recursions fitted from it were right, but the OTA summing
nodes sat near 0 V instead of VCMI (0.27 V), the quantizer's summing nodes rose to 1.3
to 1.5 V in the sampling phase, and the comparators decided wrongly in about half of
the cycles. The plates of the self, cross, next-stage and quantizer branches were
returned by shorting each differential pair in P2. Such a pair floats in common mode,
so the quantizer's reset to 0.9 V pulled it down every cycle and, through the branch
capacitors, pulled the integrators' summing nodes with it. Each plate now returns to
VCM through its own transmission gate in P2. In the next 48-cycle run the summing nodes
settled towards VCMI and the quantizer's common mode stayed within 0.1 V of its reset
level. Its comparators still erred, which failure 3 explains.

3 Trapezoidal integration flipped comparator decisions
======================================================

To save time, a 48-cycle typical run used trapezoidal integration with a relative
tolerance of 1e-3. Its comparators then disagreed with the sign of their own sampled
summing nodes in 15 to 60% of the cycles, even for inputs of 100 mV, and an output
rose above the supply. The comparator alone decided correctly under the same options.
The regenerating latch rings numerically under the trapezoidal rule, and the ringing
decided the latch. With Gear integration (tolerance 1e-3) the same run agreed in 93
to 100% of the cycles, the misses being inputs near zero, and W1 and W2 stayed within
0.26 V and 0.09 V. Every bench now runs with Gear integration.

4 Every transient ran twice
===========================

The decks wrote their waveforms from a control section that calls `run`. In batch
mode ngspice then ran the analysis a second time after the control section ended,
which doubled the CPU time of every bench. Each control section now ends with
`quit`.

5 Integrator settling misses 14 ns at typical
=============================================

The settle bench (typical, schematic, `signoff sim` at -20, 27 and 85 C) gave 14.3 to 17.6 ns
against 14 ns, and 14.1 to 17.6 ns in the latest CI sign-off run at the whole-modulator
tolerances. The output follows a main time constant near 1.7 ns, then a slower tail
near 2.2 ns from about 0.7% down. The OTA's own deck, which took its final value at
the end of the phase and used one OTA with a 0.3 V step, read 9 ns. Against the final
value of a phase held for 80 ns, with the DAC's delay, the next stage in place and a
0.6 V step, the tail dominates. Its time constant matches that of the transmission gates that return
the branch plates (failure 7), and the row stays open with its best figure.

The bootstrapped switches of failure 7 removed the tail. The settle bench, now with the
DAC bits from comparators of the design, reads 13.75 ns at tt, 27 C with the old switches
and 9.3 to 11.4 ns at tt, 10.9 to 13.0 ns at ss and 8.6 to 10.8 ns at ff with the new ones
(design runs, `signoff sim` at -20, 27 and 85 C).

6 Non-overlap above the clock budget at ss
==========================================

The clock generator's bench (its own runs at each corner, schematic) gives a P1-to-P2 gap of 1.11 ns at ss, -20 C, over the
plan's 0.8 ns. That gap contains the P1D delay, and the plan's own minima (0.4 ns gap
at ff, 0.2 ns P1D delay) with the kit's spread of delay from ff to ss already exceed
0.8 ns, so the budget cannot be met as written. P2 stays high for 14.71 ns at ss, above
its 14.6 ns minimum, which is what the settling budget needs.

7 Transmission gates too weak at mid-rail
=========================================

In the first CI sign-off run the settle bench read 33 to 56 ns at ss, and at ss, -20 C the
second integrator's step all but vanished. At ss the ratio bench read a 14.6% I-to-Q
error with fit residuals of 9 to 15 mV, and the mod bench 23.4 dB, against 44.4 dB at
tt and 45.5 dB at ff. The plates of the self, cross, next-stage and
quantizer branches switch at VCM = 0.6 V, mid-rail, where both halves of a
minimum-length transmission gate have little overdrive. A DC sweep of the 4u/8u gate
that feeds each 1.2 pF output-sampling node (ss and tt models, 1.08 V) gives 7.3 kOhm at
0.6 V and -20 C and 2.8 kOhm at 85 C on ss, and 2.4 kOhm and 1.3 kOhm on tt. Against
1.2 pF that is a time constant of 9 ns at ss, -20 C, so the sampled plates never settle,
and 1.6 to 2.9 ns at typical, which matches the slow tail seen in the settle bench (failure
5). The plan warned of this for the input-side switches, and the first cut did not
follow it. The fix is for the next pass on corners: much wider or longer-channel gates
on the mid-rail nodes, or a boosted drive, sized for 1 kOhm at ss, -20 C and checked for
charge injection. The rows that it moves stay open until then. The latest CI sign-off run
read 33.0 to 44.5 ns of settling, 15.0% of I-to-Q error and 23.4 dB at ss.

Every mid-rail switch is now an NMOS device whose gate a local bootstrap holds about 0.9
of the supply above its input (bootsw.sp), or, where one side is VCM, a boosted P2D phase
referenced to VCM (bootvcm.sp). The switch bench reads 120 to 156 Ohm for the W1
output-sampling switch and 262 to 350 Ohm for the input-sampling switch over VCM +- 0.3 V
at ss, -20 C. With them the settle bench at ss reads 10.9 to 13.0 ns at -20, 27 and 85 C,
the ratio bench at ss 0.052% of I-to-Q error, and the mod bench at ss 49.1 dB (design runs
of this change, `signoff sim` at ss).

8 Comparators miss decisions after their input is gone
======================================================

The decide bench (`signoff sim` at tt, schematic: the mod bench's run with the
quantizer's summing nodes and sampled plates saved) reads each summing-node difference 20 ps before the comparator
clock rises and sets it against the decision. A fit of that difference to the sampled X,
W1 and W2 returns the intended weights 2 : 7.00 : 7.99 and thresholds of 30.6 mV with
0.13 mV of residual, so the summing network is right. Yet 2.7 to 4.7% of the decisions
go against the sign of their input, with margins up to 7.6 mV, and 82 to 100% of those
repeat the previous cycle's decision.

The input does not live long enough. P2 rises 0.70 ns after the comparator fires and
resets the summing nodes to VREFP, and P2D then returns the shared sampled nodes, the X
plates and the threshold plates to VCM. The comparator's first stage also kicks the
floating summing nodes. They rise from the 0.9 V reset level to 1.08 V while the
comparator resets during P1, and fall to 0.56 V within 0.7 ns of firing, which slows the
input pair near threshold. A decision still open when the input is erased leaves the SR
latch holding its old value. The plan's budget of 1.2 ns at ss for decision, latch and DAC
drive cannot fit into one non-overlap gap.

The misses also make the SQNR depend on numerical noise. Copies of the same run with
other tolerances gave 38.3 to 45.0 dB (design review record, section 3.1), and with
reltol 2e-3 the misses rose to 6 to 9% with margins up to 42 mV. Moving the summing reset
alone to P2D did not lower them, since P2D erases the input as well.

The fix changes the quantizer's timing in the plan, so it waits for its own review (design
review record, section 5). The quantizer needs plates of its own for W1 and W2 and a reset
phase that starts after the decision is latched, and a comparator that decides within
that window with its kick included. Until then the typical SQNR row is met by a figure that
sits in this spread.

The comparator is now a StrongARM latch with a PMOS pair (failure 15). It evaluates from
the comparator clock's rise until P2D rises and is reset inside P2, the summing nodes are
reset to VREFN by an NMOS switch in P2, and the threshold plates stay driven until P2D.
In 24-cycle copies of the decide bench's deck, 1.25% of its decisions went against their
input at tt and 2.5% at ss, -20 C, with margins of at most 1.8 and 4.2 mV, about its own
offset, and the mod bench gives 47.3 dB at tt and ss and 46.3 dB at ff (CI sign-off run of
commit e73dcff).

9 A StrongARM trial lost its decisions to its own kick
======================================================

A StrongARM comparator was tried in place of the double-tail latch, as the plan names it:
a PMOS pair of 64u/0.35u on a 24u tail, cross-coupled pairs of 6u/0.15u (PMOS) and
4u/0.2u (NMOS), inverters and a NAND SR latch, 23 devices against 30. The summing nodes
were reset to VREFN by an NMOS switch in P2, and the comparator clock became CKCB = P1 or
CLK, from a NAND in the clock generator. Alone, on the strongarm bench at tt (schematic,
1 mV, 700 fF inputs through 2 kOhm), it decided every cycle, the slowest in 588 ps, with a
121 mV common-mode kick. An SR latch of two NOR gates on the latch nodes had decided against a 1 mV input
at ff, -20 C, because the held state loaded the two nodes unequally; inverters ahead of a
NAND latch removed that.

In the loop it failed. In a 16-cycle copy of the decide bench's deck (tt, schematic) the summing
nodes sat at 0.10 to 0.22 V instead of 0.3 V when the comparator fired, and rose to 0.57
to 0.66 V within 0.4 ns of firing. Once P1D has opened the whole summing network floats,
so the input pair's channel charge moves its common mode. The same charge leaves when
the comparator resets at the CLK rise, and the P2 reset switch has too little time left
in P2 to restore the node. With the pair's source-gate drive cut to about 0.6 V, the
latch decided late. The 288-cycle run at the committed tolerances stopped with "timestep
too small" at cycle 93, and a run at reltol 2e-3 and trtol 40 at cycle 217, with 22 to 28%
of its decisions against their input (margins up to 105 mV) and 86 to 95% of those
holding the previous bit.

Its offset was also too large. Design runs with the kit's mismatch library (16 fixed
seeds, tt, a slow input ramp) gave 3.6 to 4.4 mV sigma for sizes that decide within
0.45 ns, against 2 mV. The kit draws a 2 nm length spread per instance, whatever its
area, and in strong inversion that dominates the short devices: the input pair alone
gave 2.1 to 2.3 mV. A current-limited tail gave 1.6 mV but took 1.0 ns at tt. A further
sizing study over 30 fixed seeds, with each input device drawn as two instances, reached
3.17 mV at 0.43 ns (tt) and 0.72 ns (ss, -20 C) to a 0.6 V latch split, with the input
pair, the PMOS pair and the NMOS pair each near 1 to 1.7 mV. Only a weaker tail brought it
to 1.93 mV, at 0.61 ns and 1.02 ns.

The trial was not kept, and the double-tail latch stays. A StrongARM for the quantizer
needs a reset inside P2 (for example CKCB = P1 or P2D), an input pair whose channel
charge is small against the floating summing network or a firing before P1D opens, and
its offset met with the length spread included.

10 A loose truncation tolerance froze the latches
=================================================

In 16-cycle copies of the decide bench's deck with the StrongARM trial (tt, the runs of
failure 9), reltol 2e-3 with trtol 40 and a 2 ns step limit left 7 of 30 decisions of one
quantizer unresolved 1 ns after firing. The latch outputs wandered about 0.5 V for more
than 1.5 ns under inputs of up to 30 mV. At trtol 20 or at ngspice's default of 7 none
was left. With steps much longer than the latch's time constant, Gear integration damps
the growing mode, so a latch can sit at its metastable point. The committed double-tail
comparator resolved every decision in the same loose copy, but its misses also rose at
that setting (failure 8). The whole-modulator runs therefore keep trtol at 20 or below.

11 The whole-modulator transient stays above its CPU aim
========================================================

The plan allows 10 CPU-minutes for a whole-modulator transient, and the latest CI sign-off
run of the first circuit took 19.6 to 21.7 CPU-minutes over the three corners (21.8 to 23.7
in the one before, with the machine shared). A 16-cycle copy
of the decide bench's deck (tt, schematic, committed tolerances) shows where the time goes:
117 accepted time points a cycle, about 45 of them in the 2.5 ns after each CLK edge and
about 27 spread over the rest by the 1 ns step limit, 4.1 Newton iterations a point, and
88% of the analysis time in loading the matrix, which is device evaluation (52.5 s of
60.0 s). CPU times of these copies were read in batches of four to nine runs sharing the
8 cores, and the same deck read 60 to 84 s in different batches, so only runs of one batch
are compared below.

Three attempts were made, none of which brings the run under its aim.

1. Looser tolerances. Reltol 2e-3 with trtol 40 and a 2 ns step limit took 11.5
   CPU-minutes, but the SQNR moved to 38.3 dB and five runs stopped with "timestep too
   small" (design review record, section 3.1), and failure 10 shows that trtol 40 can
   leave a latch unresolved. Reltol 2e-3 with trtol 20 and a 2 ns step limit cut the
   16-cycle copy from 2494 to 1526 time points and from 84.1 to 61.8 s, about 27%, but the
   288-cycle mod run at ff stopped with "timestep too small" at 3.80 us.
2. Solver options. KLU and device bypass left the time points and iterations unchanged
   and took 83.7 and 85.3 s against 84.1 s in the same batch.
3. A comparator that decides before its input is erased (failure 9), so that the looser
   tolerances would draw the same decisions. Its cost per time point was that of the
   committed circuit (76.5 s against 79.8 s in one batch, 10223 against 10277 iterations),
   and it failed in the loop.

Halving the run needs fewer device evaluations a time point or fewer points a clock edge.
The four gain-boosted OTAs hold 228 of the 596 devices, and the points follow the chain of
clock, comparator and DAC edges, so the aim needs a change of the plan's blocks rather than
of the simulator. It stays on the open-item list with its best figure, 19.6 CPU-minutes.

12 The isolated-well diode stopped the ratio bench
==================================================

The bootstrap's NMOS devices whose source is the boost capacitor's bottom plate sit in a
p-well isolated from the substrate and tied to that plate, so that their gate-to-bulk
voltage stays within the supply while the gate rides one supply above the input. With
the kit's isolbox diode model in the schematic, the ratio bench at tt (reltol 2e-3,
trtol 40) stopped with "timestep too small". That junction is reverse biased in every
phase, so the schematics carry only its capacitance, 15 to 25 fF a well, as a
cparasitic load, and each cell says so. The drawn layout must still place the isolbox.

13 The injection weight was fitted only to about 0.07%
======================================================

With T passed through the DAC's own Cs units but the transmission gates still in place,
the ratio bench's fit of each path's injection weight had a standard error of 0.06 to
0.09% at tt, against the 0.1% row on the I-to-Q difference of the two weights, and the
0.07 to 0.08% it read was mostly that bias. The fit residual was 120 to 240 uV, unchanged
at reltol 1e-4, so it came from the circuit: the unsettled plates of failure 7. With the
bootstrapped switches the residual is 12 uV at tt and 13 to 19 uV at ff, and the injection
I-to-Q error reads 0.004% at tt, 0.008% at ff and 0.068% at ss (design runs of the ratio
bench, nominal sample), where the residual is still 47 to 72 uV.

14 Loss against the ideal loop at typical
=========================================

The plan's loop with ideal blocks gives 49.3 dB at the mod bench's tone, phase, lead-in
and 256-cycle Hann record, and the first circuit gave 44.4 dB at tt. Its block benches
showed two causes. The mid-rail transmission gates left the sampled plates unsettled
(failure 7): the settle bench, run on that circuit with its sampled-error measurement, read errors of 0.14 to 0.53% of
the held value when P1 fell, with a 1.6 to 3.7 ns tail in the integrating phase. The
double-tail comparator missed 2.7 to 4.7% of its decisions (failure 8). With the
bootstrapped switches and the StrongARM comparator the mod bench gave 48.2 dB at tt, 49.1
dB at ss and 50.5 dB at ff (design runs, schematic), and with the faster OTA of failure 16
it gives 47.3 dB at tt and ss and 46.3 dB at ff (CI sign-off run of commit e73dcff), with
the same tone, phase and lead-in as before. The remaining 2 dB at tt lies within the
2 dB that the 256-cycle estimate spreads over tone phase, so it is not attributed to a
block. The code-locked agreement with the model will carry it.

15 The StrongARM misses its offset budget
=========================================

The comparator is a StrongARM latch with a PMOS input pair on summing nodes reset near
VREFN, 29 devices, and its own bench (comparator, design runs of `signoff sim`) drives it
from a summing network like the quantizer's with the clock generator and a DAC load. The
plan asks for 2 mV of offset sigma over 30 fixed-seed samples and a decision, SR latch
and DAC drive within 1.2 ns at ss, 1.08 V, at -20 and 85 C. No size met both, and three
attempts are recorded.

1. The committed design (input halves of two 10u/0.5u instances, tail 12u, cross pairs of
   6u/0.15u PMOS and 4u/0.15u NMOS) reads 3.64 mV sigma at tt and 1.55 ns at ss, -20 C
   (1.37 ns at 85 C, 0.84 ns at tt). A sensitivity run of six seeds put the latch's cross
   pairs at about 2.4 to 2.5 mV each and the input pair near 2 mV.
2. Sizing with the reset at VREFN, about 30 variants of pair, tail, latch and SR latch.
   Offset and ss delay fall on one line. The fastest, V18 (pair halves 24u/0.3u, tail
   20u, NMOS cross pair 3u/0.25u), reads 2.91 mV and 1.18 ns at ss, -20 C (1.08 ns at 85 C),
   but in the 24-cycle loop copies it decided 3.75% against its input at tt and 6.25% at
   ss, with margins up to 5.4 mV, against 1.25% and 2.5% for the committed design. The
   sizes of the earlier trial (failure 9) read about 1.7 mV by a three-sigma sensitivity
   estimate, at 1.79 ns. Extra load on the first-stage nodes, a delayed second tail and
   a latch that drives both outputs at once were slower, or decided wrongly.
3. Summing nodes reset to ground, which gains about 0.2 ns at ss but halves the pair's
   gm/Id, so the offset roughly doubles (6.8 mV for the committed sizes, 2.6 to 4.4 mV for
   larger pairs).

The offset only falls with more gm/Id in the pair or a longer integration before the
latch engages, and both slow the decision at ss: 2 mV would cost about 1.55 to 1.6 ns. The
committed design keeps the fewest misses in the loop, and the settle bench, which takes
its DAC bits from this comparator, meets 14 ns at ss with it. The offset row stays on the
open-item list with the committed design's 3.64 mV.

16 The outputs missed their held value when the sampling phase ended
====================================================================

The settle bench reads the sampled plates when P1 falls against the value held at the
end of an 80 ns integrating phase. With the bootstrapped switches and the first OTA it
read 0.12, 0.15 and 0.24% at ss and -20, 27 and 85 C against the 0.1% row (design runs),
worst on the second integrator. Connecting 32 units (24 for cint2) that sat at VCM pulls
the output down by about two thirds of its value, and it recovered with a 1.9 to 2.1 ns
time constant. Behind that were three smaller effects: the PMOS and then the NMOS cascode
booster rang at 220 to 330 MHz, lightly damped; every plate takes a common-mode kick of
-4 to -6 mV when P1 falls, of which 1.5 to 2% turns differential, partly from the CMFB
transfer switches at the outputs; and the common-mode loop, which crosses only 40 to
57 MHz in P1, leaves a few mV of the 55 mV dip when the load connects. Slewing, the
summing node's P2 switches and a final value apart from the held one were ruled out.

More current did it. The OTA now runs 280 uA in its tail and top sources (twice the first
cut, with the folding sinks on VBN taking the added current so that the CMFB node keeps
its load), with faster, damped boosters and 0.3u PMOS halves on the output side of the
CMFB. The settle bench then reads 0.095, 0.058 and 0.071% at ss, 0.015 to 0.023% at tt and
0.036 to 0.063% at ff, and settle_ns 8.7 to 11.0 ns everywhere (design runs). The costs
are power, about 0.45 mW more for each OTA (an estimate from the ota bench), and gain
margin: 60.4 dB at ss, 85 C against the 60 dB row, down from 62.3 dB, since the longer
channels that would restore it slowed the sampling phase at ss, 85 C (0.115%). Among
the sizings tried, 1.5 times the current with the first boosters left the error at 0.14 to
0.15% because the boosters rang, and 1.5 times with damped boosters at 0.105%. The figure
at ss, -20 C moves by 0.03 points between the bench's tolerances and reltol 1e-4, so the
row is met only to about the bench's resolution. The rest of the edge kick comes from the
right-plate and output-sampling switches of the integrators.

17 The ratio bench stopped when the test bits first switched the rails
======================================================================

In the CI sign-off run of commit e73dcff, with the faster OTA, the ratio bench stopped with
"timestep too small" at node VREFP 130 ns into the run, just after P1D of the first cycle
with TEN high, at ff and in 3 of its 30 mismatch samples at tt. That is where the test
latches first switch the DAC's reference rails from VREFP and VREFN to the lowered pair.
The bench ran at reltol 2e-3 and trtol 40 to save time. Copies of the failing decks at
trtol 20 ran through at the same CPU time (43 s), but the next CI sign-off run (commit
99627d2) at reltol 2e-3 and trtol 20 stopped the same way in 1 of its 30 samples, at
193 ns. Copies of all three failing decks ran through at reltol 1e-3 with trtol 20, and at
reltol 2e-3 with trtol 10, so the bench now keeps the whole-modulator tolerances, reltol
1e-3 and trtol 20, at about 60 s a run. The design runs of the ratio bench before the OTA
change had not shown it.

18 The bootstrap's bottom plate fell below ground on every rising edge
======================================================================

With the phases from the clock generator, the switch bench at ff, 85 C showed the boost
capacitor's bottom plate BOT, which is also the isolated well, at -0.16 V when CK rose.
Nothing held BOT while XMPT dumped the top plate onto the gate, so BOT followed the charge
shared with the gate load until XMNI conducted. XMNK and XMPU then saw 1.46 V. bootsw now
has XMNS, as bootvcm already had, which feeds BOT from the input as soon as CK rises, and
BOT's dip is 30 mV (switch bench at ff, 85 C, commit c75134f). XMNS is 0.5 um wide. At
1 um the sampled W2Q error at ss, -20 C rose from 0.095 to 0.100% (settle bench, design
run), and at 0.5 um it reads 0.098%.

19 The edges at ff still exceed 1.32 V
======================================

After the repair of failure 18 the switch bench reads 1.366 V at ff, -20 C and 1.364 V at
ff, 85 C against the 1.32 V row, and 1.21 to 1.31 V at tt and ss (design runs on commit
c75134f). Four mechanisms remain at ff, each for a few tens of picoseconds. XMNS lifts
BOT before XMPT conducts, so the top plate leads the gate by up to 45 mV (XMPT and XMPC,
1.366 V in bootvcm's plate-return phase). The rising CK kicks HOLD 25 mV above VDDA before
XMNK conducts (XMNK, XMNH and XMND, 1.354 V). When CK falls, XMNB pulls BOT down ahead of
the gate (XMNI, 1.343 V). The clock generator's phases pass a rail by 7 mV (XMNB and XMPU,
1.327 V), which no bootstrap change removes. Three attempts at ff, 85 C are recorded:
XMNS at 1 um (1.364 V), XMNK at 2 um with XMNS at 0.5 um (1.363 V), and XMPU at 0.5 um with
XMNK at 2 um and XMNS at 1 um (1.367 V). The row stays on the open-item list with its
best figure. The bench counts a main switch's channel as formed once its gate is 0.3 V
above the lower channel terminal, and excepts gate to bulk from then on.

20 The switch bench stalled at ss
=================================

The first switch bench with the clock generator stopped at ss with "timestep too small",
once at a clock edge (80.1 ns) and once at the stop time. The bootstraps' edges carry
steps of a few picoseconds, and the bench now limits the time step to 7 ps, which took it
through at every corner and temperature of the row at 70 to 84 CPU-seconds a run.

21 The references powered the digital supply
============================================

An operating point of the clock generator, the DAC and both quantizers with VDDD at 0 V
and the references and VCM up through their 10 Ohm (supply bench) drew 1737 uA into VDDD
at tt, 404 uA at ss and 5873 uA at ff. PMOS devices whose source is VREFP, the lowered
rail or a rail switched from them sat in n-wells on VDDD, so their source-to-well
junctions were forward biased: 24 devices of the DAC (the rail and injection switches, the
reference inverters and the pass gates) and the threshold switch XMTH of the quantizer.
Their wells are now on VREFP, and the bench reads 0.0006, 0.00004 and 0.0065 uA (supply
bench at tt, ss and ff, commit b710ba7). Their gates still swing to VDDD, at least 0.18 V
above the well, so they turn off. A plate kicks 0.27 V above VREFP for under a nanosecond
at the P2-to-P1 edge, well short of junction conduction. The DAC and injection gains moved
by less than 2e-5 at tt (ratio bench, design runs).

22 The settle bench drove the DAC through ideal sources
=======================================================

The settle bench copied each comparator's output to the DAC's bit inputs through a
behavioural source and 100 Ohm, so the comparators drove 30 fF instead of the DAC's
reference inverters. The three comparators now drive the DAC directly, with 20 fF of
wiring on each output, and the bench's fixed bits come from a small subcircuit of its own.
Settling moved by at most 0.07 ns and the sampled error by 0.0005 points (settle bench at
tt and ss, -20 C, commit bf9466d).

23 The OTA's gain fell below 60 dB over the loop's swing
========================================================

Read as the lowest incremental DC gain over +-0.3 V of differential output, the OTA of
commit e98130a gave 57.05 dB at ss, 85 C (60.37 dB at zero output) and 61.47 dB at tt
(ota bench, design runs). At +0.3 V the PMOS cascode XMPCP was 52 to 58 mV into triode,
because the PMOS sources ran at a high current density and the bias master held them
only 25 mV above Vdsat. The sources on VBP and their bias master now run at half that
density (twice the width), XMPD sets VBPC near 0.91 V at ss, 85 C, XMND lowers VBNC by
26 mV, the boosters run at higher current with shorter mirrors, and the input pair is
96 um wide. The bench reads 60.70 dB at ss, 85 C and 61.79 to 65.29 dB elsewhere (ota
bench, nine design runs on commit 6bcf260). XMPCP still runs 19 mV into triode at that
corner with +0.15 V of single-ended swing, so the margin is 0.7 dB and the 66 dB design
target is not reached. One OTA draws 954 uA at tt against 774 uA before.

24 Long booster mirrors slowed settling
=======================================

The first sizing that met 60 dB over the swing (commit 8922d79, long booster mirrors and
loads, larger cascode gates on 10 uA followers) read 60.08 dB at ss, 85 C but settled in
18.5 ns with 0.54% sampled error there (settle bench, design run). The long devices form
slow doublets in the booster loops. With the first cascodes and short, weak boosters the
bench read 10.4 ns but 56.8 dB. A 1 um NMOS booster mirror with a 128 um input pair then
gave 0.118% sampled error on W2Q at ss, -20 C (commit 88523c8), and 0.123 to 0.141% with
wider booster inputs. The committed OTA has a 12u/0.5u mirror and a 96 um pair, and reads
0.097% there with the first bootstrap, 0.099% with the repaired one (settle bench at ss,
-20 C, design runs). Across these sizings the sampled error stayed near a fixed 70 to
90 uV, so the W2Q figure, which is relative to a held value of 75 mV, keeps little
margin.

25 The bootstrap's falling edge at slow devices and high supply
===============================================================

The crossed-corner run of commit 6a29c06 read 1.431 V on the switch bench at ss, 1.32 V,
-20 C with worst-case passives, against 1.19 to 1.25 V at the other crossed corners with
1.08 V and 1.363 V at ff, 1.32 V, 85 C. The figure sits on XMNI, XMNH and XMND of the
input bootstrap, the devices between the bottom plate and the gate or HOLD, which are the
pairs of the falling-edge case of failure 19. Slow devices discharge the gate later while
XMNB pulls the bottom plate down, and the high supply adds to the boosted swing. The
waveform was not read, and no mend was tried, because the row already stands open after
three attempts.

26 A comparator decision against a 1 mV input at slow devices with small capacitors
===================================================================================

In the same run the comparator bench at ss, 1.08 V, -20 C with best-case passives found
its threshold (-1.60 mV), but decided one of its timing steps, 0.89 mV past the
threshold by the bench's reading, against the input, so the decision times of that run
were not read. Every other crossed corner decided every step, in 0.51 to 1.16 ns. The
cause was not looked into, and the comparator's rework waits for the rest of the
specification.

27 The start-up run stopped at slow devices and high supply
===========================================================

In the same run the start-up bench stopped at ss, 1.32 V, -20 C with worst-case passives,
with "timestep too small" at node VREFP 98 ns into the supply ramp. A copy of the deck at
trtol 7 instead of 20, run by ngspice directly, ran to the end in 12.2 CPU-minutes and
read 0.44 us, so the circuit starts and the stop belongs to the bench's tolerance. The
bench keeps trtol 20 at the locked corners, where it has not stopped.

28 The sampled W2Q error at slow devices with small capacitors
==============================================================

The crossed-corner run of commit 6a29c06 read a sampled W2Q error of 0.116% at ss,
1.08 V, -20 C with best-case passives, 87 uV on a held value of 75 mV, against the 0.1%
row. Copies of the settle deck with single switch groups opened 0.7 ns later split it.
About 40 uV came from the turn-off of the second integrator's CMFB transfer switches on
the same P1 edge that opens the right plates, about 11 uV from the right-plate switches'
common-mode kick, and about 23 uV was output not yet settled after the sampling load.
Scaling the Q input showed about 22 uV fixed and 0.083% of the held value. Moving that
integrator's CMFB transfer to P1D and P1DB brought the figure to 0.093% there and 0.089% at
ss, -20 C (settle bench, design runs on commit 564eb8b). The crossed-corner run of that
circuit (commit e6dccc6) then showed the W2 common mode 16 to 38 mV below VCM at ff, 1.32 V,
85 C with worst-case passives, wandering over about 24 cycles, and the start-up figure
rose from 0.34 to 2.28 us against the 2 us row. The CMFB transfer's charge injection was
balanced for the P1 edges, and P1DB carries a much larger load. The change was reverted,
and the W2Q case stays on the open-item list.

29 The bootstraps without their wire loads passed 1.32 V at tt
===============================================================

A drawn cell holds no estimated wire load, so the bootstraps' loads on TOP, BOT and the
gate, and the well capacitance on BOT, had to leave bootsw and bootvcm. With only the TOP
load moved onto the gate and the BOT loads dropped, the switch bench read 1.342 V at tt,
-20 C and 1.327 V at tt, 85 C (XMPU, XMNK, XMNS), because the rising CK kicks HOLD and BOT
further when BOT carries less capacitance. The loads now stand beside each instance in
cint2, the quantizer and the switch bench, on the inner plates by hierarchical name, and
every figure of the switch bench is again what it was (1.3065 V at tt, -20 C; commit
23f8712).

30 The first capacitor array swapped bottom plates in its right half
====================================================================

The first drawing of the array built its right half as the mirror of the left with I and
Q exchanged. The cross branch does not follow that exchange (IP takes SW1QN, but QP takes
SW1IP), so LVS found 29 merged capacitors against 20 and 30 nets against 25, with some
cross and input units on the wrong or no bottom plate. Each half now takes its bottom nets
from its own sides, and LVS matched (scratch DRC and LVS run of the array before commit
91e9935).

31 The first array's top-plate wiring was heavy
===============================================

Extraction of the first array gave each summing node 235 fF and each right plate 300 fF
of wiring, and bottom-plate rows 0.3 um apart coupled DINA to DQNA by 22 fF and W1IP to
W1QP by 42 fF. Coaxial shields at 0.25 um and a detour over the top and down the sides
caused it. Wider spacing, exits through the trunks' own channels and a sheet that opens
over the trunks brought the figures to 84 to 95 fF and 122 to 132 fF (commits 677d2a8 to
e441ca7), still far above the 4 and 10 fF the schematic had assumed (design failure 34).

32 The first OTA drawing put the input pair in the wrong well
=============================================================

LVS of the first OTA found two PMOS bodies on VDDA and TAIL unmatched: the pair, whose
bulk the schematic ties to TAIL, had been drawn in the VDDA well. The pair now sits in a
TAIL well of its own with n-taps, 3 um from the tail's well. The same run failed LU.a,
P+ active more than 20 um from an n-tap in the 25 to 28 um rows of the tail and the top
sources, which now have taps at both ends (scratch DRC and LVS run, commit a5183a8).

33 The interdigitated OTA coupled its fold nodes and loaded its outputs
=======================================================================

Interdigitating the sinks and sources across the two halves (commit 11ddad5) put
adjacent drain bars on FOLDP and FOLDN, which extraction coupled by 66 fF, with 145 fF of
wiring on each. The source bar now runs between the drain bars and a VSS track between the
fold tracks, for 10 fF. Trunks around the row ends gave each output 98 fF, and the
extracted OTA's unity-gain frequency fell from 296 to 230 MHz (ota bench at tt, scratch
configuration); cascodes and output pins moved to the centre line bring 70 fF and 250 MHz
(commit 9c8fb30).

34 The extracted first integrator stepped its common mode between the phases
=============================================================================

With cint1 simulated from its layout (commit acc0515), the start-up bench read 2.28 us
against the 2 us row (0.50 us on the schematic), and the ota bench showed the outputs'
common mode at 0.666 V at the end of P2 and 0.587 V at the end of P1 (0.603 V in both on
the schematic), the summing nodes' common mode following from 0.287 to 0.216 V. Copies of
the extracted netlist with chosen capacitors deleted found the cause: VBN ran beside P1
along the whole OTA channel of cint1 (18.3 fF), each P1 edge moved VBN and with it the
sinks' current, and the CMFB node, which floats in P2 and is dominated by the gates of its
own pair, could only follow with a 75 mV step of the outputs. A VSS track now separates
the bias lines from the phases in that channel and VCMI from the phases in the switch
channel. The outputs' common mode then agrees within 8 mV between the phases and start-up
reads 0.41 us (ota and startup benches at tt, commit 062d89a).

35 The sampled error and the I-to-Q error of the extracted first integrator
===========================================================================

On the extracted cint1 the sampled W1 error read -0.29 and -0.57 % (I and Q, settle bench
at tt, 27 C, commit acc0515) against the 0.1 % row, and iq_ratio 0.11 to 0.125 % against
0.1 %, with fit residuals of 340 to 550 uV where the schematic leaves 16 uV. The array
gave each summing node S 84 to 95 fF of wiring (the schematic had assumed 4 fF) and each
right plate R 122 to 132 fF (10 fF). Three attempts were made and recorded: the common-mode
step of design failure 34 was removed (commit 40c22fe), the array's top-plate wiring was
lightened to 56 to 64 fF (S) and 97 to 103 fF (R) with its I and Q totals equal within
0.03 fF (commit 893a60e), and the OTA's CMFB node was brought from 64 to 21 fF and its
input gates spaced (commit f2f5db4). Together (commit 062d89a) they leave -0.25 and
-0.39 % of sampled error and 0.35 % of I-to-Q error, now in the injection branch, with
residuals of 240 and 360 uV. Copies of that netlist show the cause. Moving to VSS the
couplings of S and R to the DAC plates and to the bootstrap plates, 0.02 to 0.2 fF each,
brings the ratio to 0.095 % with 140 uV of residual and the sampled errors to -0.15 and
-0.19 %. Those plates move by up to a supply between the phases, and the linear fit of the
ratio bench cannot hold a charge that enters the summing node in P1. A fourth change
shielded the summing nodes in the channels and the switch groups, with Metal5 hops over VSS
plates where a DAC plate, input or bootstrap net crosses them, which took those couplings
below 0.02 fF for the bootstraps and to 0.26 to 0.36 fF for the DAC plates (commit
ddc754b). The CI run of d786ab3 then reads iq_ratio 0.101 to 0.138 %, inj_iq_ratio up to
0.246 % at ss and the sampled error 0.20 to 0.25 % at tt and ss. The rows stay on the
open-item list with these figures.

36 The settle bench loses its W2Q step on the extracted first integrator
=========================================================================

The settle bench takes its steps from the loop's own decisions, with the comparators
driving the DAC. On the extracted cint1 (design runs on commit b8b4cf8) those decisions
changed, and at ff and at tt, 85 C the held W2Q value came to only 14 to 36 mV, under the
50 mV that the sampled error needs, so the bench gave no figure there, and the row counts
as failed. Where it did measure, settling read 9.5 to 14.3 ns, 14.28 ns at ss, 27 C
against 14 ns, after 10.5 ns at most on the schematic. The summing nodes' wiring lowers
the feedback factor of the integrating phase from 0.243 to 0.225 at tt, 27 C (ota bench).
The bench's stimulus is not changed here; a stimulus that forces each output's step would
need the comparators' decisions set from outside, which the bench gave up for design
review R4-6.
