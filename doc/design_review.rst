.. ---------------------------------------------------------------------------
.. design_review.rst  findings against the plan and where they are covered
.. ---------------------------------------------------------------------------

=============================
osaquad design review record
=============================

1 First review of the plan
==========================

The plan was read against the specification before design work, and each finding
was worked as a concrete failing case. The table below gives each finding, its
severity, the fix now in the design or the reason for none, and the run that covers
it. Runs marked "in sign-off" are part of the sign-off configuration today; the others
name the later part that will carry them and stand in the open-item list until then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - label
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - With a 3-level quantizer that overloads, the averaged LMS taps settle near
       [1, 0, -0.30, 0, 0.21] and a cross tap of 1.70, against the linear NTF
       [1, 0, -1, 0, 0] and 2, a miss of 0.7 against 0.005.
     - high
     - The model's true taps are its least-squares taps from T to the code, from a
       separate run of at least 2^27 cycles with another seed at the same condition.
     - Rows lms_matched and lms_dac_error and the model's tap table (self-test logic
       and model, not built yet).
   * - DR-2
     - A separate injection capacitor misses the I-DAC's 1% error, so the fitted taps
       miss the calibrated quantity by 0.01 and 0.02.
     - high
     - The injection unit is a unit of the DAC's own array, switched between the
       DAC's own reference lines (dac.sp), so the DAC gain applies to Y + T/4.
     - The ratio bench prints the injection weight of each path (in sign-off); the
       model test of T-path against error-path taps (model, not built yet).
   * - DR-3
     - At ss, 1.08 V, 85 C with wcs capacitors a loop sized for 100 MHz at typical
       reaches about 80 MHz and misses 14 ns.
     - high
     - Loop unity-gain frequency of at least 124 MHz there, and the sampling-phase
       load budgeted.
     - Row settling at every corner and temperature: the settle bench drives the
       largest step with the next stage in place (in sign-off); extracted cint1 later.
   * - DR-4
     - With the switches frozen, each summing node and the CMFB control node touch
       only capacitors and gates, so the AC bench has no operating point.
     - high
     - Bench-only 100 GOhm paths to VCMI and to the CMFB level of a transient of the
       same deck, the operating point printed, loop gain read from a probe.
     - Rows ota_gain, ota_pm, ota_cm_pm; the ota bench prints its operating point
       (in sign-off).
   * - DR-5
     - Uncorrelated model and transistor runs of 256 cycles differ by more than 3 dB
       in 20 to 33% of records by chance.
     - high
     - Code-locked comparison: the transistor run's quantization error is injected
       into the model's loop in place of its quantizer.
     - Row agreement (model, not built yet).
   * - DR-6
     - a1 = 2 gives 48.8 dB ideal SQNR at -4 dBFS and about 47.9 dB at the worst draw.
     - medium
     - a1 = 1.75, summing weights 2 : 7 : 8 (quant.sp).
     - Row model_sndr and a recorded model sweep of a1 (model, not built yet).
   * - DR-7
     - A 5 mV comparator offset sigma drops the worst draw to 47.2 dB.
     - medium
     - Offset sigma at most 2 mV at the comparator, sized by the input pair's area.
     - Row model_sndr with offset draws; a quantizer bench with mismatch samples
       (not built yet).
   * - DR-8
     - T injected on top of a -6 dBFS tone drives max V to 4.8 LSB and costs 7 dB.
     - medium
     - TEN low in the mod, startup, model and agreement runs; calibration in the
       foreground with the input at VCM.
     - The mod bench runs with TEN low (in sign-off).
   * - DR-9
     - At ss, -20 C, 1.08 V a PMOS pair at gm/Id near 6 leaves the tail in triode.
     - medium
     - VCMI at most 0.3 V, gm/Id of at least 15, VCMI + abs(Vgs) + Vdsat of the tail
       below 0.95 V.
     - The ota bench prints the tail headroom at every corner and temperature (in
       sign-off).
   * - DR-10
     - Three corners of the long transients and a fault rerun come to about
       100 CPU-minutes.
     - medium
     - A 32-cycle run at ss is timed first; faults aim at the short benches; start-up
       simulates at most 2.5 us.
     - Section 3 below (in sign-off).
   * - DR-11
     - The averaged LMS tap spread leaves about 2.6 sigma on each of 20 taps.
     - low
     - Input at VCM in the logic bench; a make target over 20 seeds records the pass
       rate and the worst tap.
     - That make target (self-test logic, not built yet).
   * - DR-12
     - Over 300 tone phases the ideal 256-cycle SQNR reaches 41.3 to 43.7 dB at its
       worst, close to the 40 dB row.
     - low
     - The tone phase is zero at the first recorded sample and is never tuned.
     - Row sqnr_tt (in sign-off); a model sweep over phase (model, not built yet).

2 Second review of the plan
===========================

A second reading of the plan and the specification raised five more cases. Each is
entered below with its outcome in this design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R2-1
     - The plan judges the ota, settle and ratio benches on schematics only, where the
       I-to-Q ratio error is zero by construction. A 0.5 fF routing difference on one
       4-unit branch (0.3%) would pass unseen.
     - high
     - The drawn first integrator gets its own configuration of kind analog, which
       runs the ota, settle and ratio benches on the extracted netlist against the
       same limits, and its I/Q errors feed the model.
     - That configuration comes with the layout of cint1 (not built yet, listed).
   * - R2-2
     - With e = Y - FIR(T) and T injected at 1/4 LSB, the taps converge to N/4, so the
       0.005 limit is four times looser than meant and taps that miss a 1% DAC error
       would pass.
     - high
     - LMS taps and reference taps are both reported as NTF entries referred to the
       injected T/4, first tap near 1, and the 0.005 limit applies on that scale.
     - Rows lms_matched and lms_dac_error (self-test logic, not built yet); the rule
       stands in the open-item list.
   * - R2-3
     - The edge on which TI and TQ change was undefined, so T could move during the
       integrating phase or join the wrong code, and no row would show it.
     - medium
     - TI and TQ are launched on CLK rise, taken by a latch during P1D and held through
       P2 in dac.sp, so T[n] is injected in the integrating phase of cycle n together
       with the code Y[n] decided at the end of that sampling phase, and the logic adds
       T[n]/4 to Y[n].
     - The ratio bench runs with TEN high and fits T[n] against Y[n] in the same cycle;
       it prints each path's injection weight, whose sign shows the polarity (in
       sign-off). The alignment at the summed code waits for the self-test logic.
   * - R2-4
     - A settling bench that takes its final value at the end of the phase hides slow
       settling: a 2.5 ns time constant reads below 14 ns against that value although
       its true error at 14 ns is 0.37%.
     - medium
     - The settle bench holds CLK low for 80 ns in the measured cycle and takes the
       final value 60 ns after P2 rises.
     - Row settling (in sign-off).
   * - R2-5
     - Nothing keeps the agreement runs code-locked, so delta_db is largely chance and a
       model 3 dB wrong passes about half the time.
     - high
     - The transistor run's quantization error, code minus V from the sampled X, W1 and
       W2, is injected into the model's loop in place of its quantizer, and the two
       SQNR figures are compared.
     - Row agreement (model, not built yet); the rule stands in the open-item list.

3 CPU time of the transistor runs
=================================

The whole-modulator transient was timed first at the slow corner, as the first review
asked. The table below gives the CPU time of each timed run on this machine, read from
the shell's `time` around `signoff sim`, which includes the tool's own start-up.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - run
     - CPU time
     - note
   * - mod32 bench at ss, 33 cycles
     - 2 min 33 s
     - the first timing; 288 cycles would take about 22 min
   * - mod bench at tt, 288 cycles
     - 21 min 4 s
     - over the 10 CPU-minute aim for a whole-modulator transient
   * - startup bench at tt, 2.5 us
     - 5 min 27 s
     -
   * - ratio bench at tt, 30 mismatch samples and the nominal run
     - 94 min 20 s
     - 3 min a run

The whole-modulator run misses its 10-minute aim by a factor of two. Its cost is set by
the time points that every clock and comparator edge needs under Gear integration
(failure 3 of the design failures), times 596 transistors, of which the four
gain-boosted OTAs hold 228. A profile of a short run put about two thirds of the CPU
time in the PSP model's evaluation. At the committed tolerances a cycle takes about 120
accepted time points, 95 of them in the 2 ns after each CLK edge, where the clock
phases, the comparators and the DAC switch one after another 40 ps apart. The per-bench
times of the CI run are recorded in section 4.

3.1 Simulator tolerances
------------------------

The tolerances of each transistor bench were compared at tt, schematic. Each run below
is a copy of the deck that `signoff sim` wrote, with only its option and step lines
edited, run by ngspice directly. CPU times are ngspice's own analysis time with four to
six such runs sharing the machine, so they read 10 to 20% above a lone run.

.. list-table::
   :header-rows: 1
   :widths: 14 36 14 36

   * - bench
     - tolerances
     - CPU time
     - figures
   * - ratio
     - reltol 1e-4, default truncation (before)
     - 209 s
     - I-to-Q error 0.0500%, DAC 0.0203%
   * - ratio
     - reltol 1e-3, trtol 20
     - 66 s
     - 0.0540%, 0.0201%
   * - ratio
     - reltol 2e-3, trtol 40 (committed)
     - 43 s
     - 0.0511%, 0.0222%
   * - ratio
     - reltol 5e-3, trtol 40
     - 35 s
     - 0.0573%, 0.0170%
   * - settle
     - reltol 1e-4, default truncation (before)
     -
     - 15.60 ns
   * - settle
     - reltol 1e-4, trtol 20
     - 153 s
     - 15.50 ns
   * - settle
     - reltol 1e-3, trtol 20 (committed)
     - 71 s
     - 15.46 ns
   * - settle
     - reltol 2e-3, trtol 40
     - 52 s
     - 15.57 ns
   * - mod, 288 cycles
     - reltol 1e-3, trtol 20, 1 ns step limit (committed)
     - 21 min (section 3)
     - SQNR 44.4 dB
   * - mod, 288 cycles
     - reltol 1e-3, trtol 40, 2 ns step limit
     - 14.8 min
     - 43.5 dB
   * - mod, 288 cycles
     - reltol 2e-3, trtol 40, 2 ns step limit
     - 11.5 min
     - 38.3 dB
   * - mod, 288 cycles
     - the same with KLU
     - 11.0 min
     - 41.4 dB

The ratio bench has no comparator and keeps its I-to-Q errors within 0.002% of the tight
run at a fifth of the time, so it ran at reltol 2e-3 and trtol 40. With the repaired
circuit that setting stopped runs with "timestep too small", and the bench now keeps the
whole-modulator tolerances (design failure 17). The settle bench
carries the quantizers as loads and runs at the whole-modulator tolerances. The
whole-modulator runs keep their tolerances, for two reasons. Their SQNR moved by 6 dB
with the tolerances alone, which the comparator's missed decisions explain (failure 8 of
the design failures), so a looser setting would draw a new figure rather than a faster
copy of the same one. And five runs at reltol 2e-3 or 3e-3 with trtol 40 and a 2 ns step
limit stopped with "timestep too small" at a comparator firing or at P2's rising edge:
one of the committed circuit (33 cycles, reltol 3e-3, KLU) and four with trial changes to
the comparator or its clock. The 10-minute aim for a whole-modulator transient therefore
stays unmet, and section 3.2 gives the later attempts.

The truncation tolerance of the whole-modulator run (R3-8) was checked with a copy of the
decide bench's deck at tt, once at trtol 20 (committed) and once at ngspice's default of
7, which took 38 CPU-minutes with the machine shared. The SQNR moved from 44.4 to 44.0
dB. The codes agree for the first 28 recorded cycles and then part, so 53% of the 256
recorded cycles agree on both paths (70% on I, 74% on Q). The comparators' missed
decisions are 4.3% of the firings against 4.0%, with worst margins of 7.1 and 7.6 mV, so
they belong to the circuit and not to the tolerance.

3.2 Later attempts on the CPU aim
---------------------------------

Three attempts on the whole-modulator CPU time (looser tolerances, solver options and a
StrongARM trial comparator) are recorded with their figures in the design failures, 9 to
11. None brings the run under 10 CPU-minutes, so the aim stays on the open-item list
(mod_transient_cpu) and the mod bench keeps its tolerances.

4 Run times of the CI sign-off run
==================================

The table below gives the time of each bench run in the CI sign-off run of the circuit
repaired before its layout (`.ci/run` on a clean clone of commit c74912b with an empty
HOME, 8 cores, eight runs at a time, nothing else simulating). Each figure is read from
the times of the files in its run folder. With one ngspice thread a run and no more runs
than cores, that is the run's CPU time. A sampler of the ngspice processes' CPU time,
started 12 minutes in, agreed within 3% for the whole-modulator and switch runs. The budget is the
plan's (architecture, section 7). The whole of `.ci/run` took 39.9 min of wall-clock time
and 208 CPU-minutes in its simulations. Earlier CI runs took 35 min and 173 CPU-minutes
(commit 81cda79, the repaired circuit) and 26 min and 116 CPU-minutes (commit ec7c0c6, the
first circuit).

.. list-table::
   :header-rows: 1
   :widths: 16 10 22 16 20

   * - bench
     - runs
     - each
     - sum
     - first budget
   * - ota
     - 9
     - 0.7 to 1.3 min
     - 7.3 min
     - 6 min
   * - settle
     - 9
     - 1.6 to 1.9 min
     - 15.9 min
     - 14 min
   * - ratio
     - 33
     - 1.1 to 1.6 min
     - 44.9 min
     - 31 min
   * - mod
     - 3
     - 28.2 to 31.6 min
     - 90.5 min
     - 36 min
   * - startup
     - 3
     - 8.0 to 8.7 min
     - 25.3 min
     - 9 min
   * - comparator
     - 30
     - 0.3 to 0.5 min
     - 12.8 min
     - none
   * - switch
     - 6
     - 1.7 to 2.2 min
     - 11.5 min
     - none
   * - supply
     - 3
     - 2 s
     - 0.1 min
     - none

The run meets the plan's present aim of 60 minutes on 8 cores and 230 CPU-minutes, but
only with half of the specification built, and 22 CPU-minutes are left for the drawn
first integrator, the model, the logic's flow and the faults, which the first budget put
at 50. The whole-modulator transients (90.5 min, 43%) and the ratio bench's 33 runs
(44.9 min, 22%) are the items to cut. The OTA's larger devices and the bootstraps' new
device raised each whole-modulator transient from 25 to 27 CPU-minutes to 28 to 32, and
the start-up runs from 6.1 to 6.7 to 8.0 to 8.7. The switch bench, new as a row, costs
11.5 CPU-minutes, mostly from its 7 ps step limit.

4.1 CI run with the drawn first integrator
------------------------------------------

The CI run of commit d786ab3 simulates the extracted cint1 in every bench that
instantiates it. It took 49.9 min of wall-clock time on 8 cores and 234 CPU-minutes in the
benches' runs, read from the run folders as above, plus about 7 for the planted faults and
cint1's DRC, LVS and extraction. That passes the plan's 230 CPU-minutes with the model, the
logic's flow and a third fault still to come. The joined fingers kept the whole-modulator
transients at their former cost. The ratio, ota and settle benches grew with the
extracted wiring and the OTA bench's two phases in place.

.. list-table::
   :header-rows: 1
   :widths: 22 10 24 16 28

   * - bench
     - runs
     - each
     - sum
     - in the run of c74912b
   * - ota
     - 9
     - 1.3 to 1.7 min
     - 12.7 min
     - 7.3 min
   * - settle
     - 9
     - 2.0 to 2.3 min
     - 19.2 min
     - 15.9 min
   * - ratio
     - 33
     - 1.4 to 2.0 min
     - 55.3 min
     - 44.9 min
   * - ratio of cint1.toml
     - 3
     - 1.4 to 1.6 min
     - 4.4 min
     - none
   * - mod
     - 3
     - 28.6 to 35.2 min
     - 96.9 min
     - 90.5 min
   * - startup
     - 3
     - 7.1 to 8.3 min
     - 23.5 min
     - 25.3 min
   * - comparator
     - 30
     - 0.4 min
     - 12.0 min
     - 12.8 min
   * - switch
     - 6
     - 1.6 to 1.9 min
     - 10.2 min
     - 11.5 min
   * - supply
     - 3
     - 2 s
     - 0.1 min
     - 0.1 min

5 Review of a proposed quantizer change
=======================================

The missed comparator decisions (failure 8 of the design failures) led to a proposed
change of the plan's quantizer timing, reviewed before any design work by a reviewer who
had no part in it. The proposal added a late reset phase P2R from the clock generator for
the quantizers only, gave each quantizer transmission gates and plates of its own for W1
and W2, and replaced the comparator by a StrongARM latch with a 2 ns decision budget at
ss. The reviewer worked by reading, by a numpy model of the plan's loop and by short
single-block ngspice runs (switch sweeps, the clock generator with P2R, half circuits of
the sampling phase, one comparator's kick on an 18-unit summing node, a 24-cycle partial
run for CPU time); the whole modulator was not simulated. The change is not accepted as
written. The findings are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - label
     - failing case
     - severity
     - required fix
     - covered by
   * - Q-1
     - With the new W-plate gates sized like the present 4u/8u output-sampling gates,
       the sampled integrator error when P1 falls is 14.6% for cint1 and 10.1% for cint2
       at ss, 1.08 V, -20 C (23% with today's shared plates), and 0.078% and 0.42% at tt.
       A smaller gate leaves cint1 at 0.25% at tt, because its slow charge pulls W through
       the OTA's closed-loop output resistance.
     - high
     - Sizes or a bootstrapped drive for the 16 new gates under the same rule as the
       shared gates (R3-1), PMOS fingers of 8u or less.
     - The switch bench with the new gates; the R3-5 sampled-error row on the split load
       at every corner, read when P1 falls.
   * - Q-2
     - At ss, -20 C, P2D rises 1.33 ns after the comparator fires. A 2 ns decision
       connects the DAC plates to the old level first and moves a full-scale correction
       0.8 ns later than the plan allows.
     - medium
     - Decision, SR latch and DAC drive within 1.33 ns of firing at ss, or a settling
       budget recomputed with the later step; timing and port tables updated.
     - Row settling with DAC bits timed from the comparator bench (R3-4); firing-to-plate
       delay for 1 mV at ss at both temperatures.
   * - Q-3
     - The proposal kept the 0.9 V reset level and named no input pair. A PMOS pair of
       40u/0.5u on a summing node reset near VREFN rose only 30 mV in 0.3 ns after
       firing and kept 0.92 mV of a 1 mV input, against a 35 mV fall for today's NMOS
       first stage.
     - medium
     - A PMOS input pair with an NMOS reset switch to VREFN on P2R.
     - The comparator bench driven from the summing network, offset sigma over 30
       samples and decision time at ss.
   * - Q-4
     - The change adds 40 transistors (6.7%) and no time points, so the whole-modulator
       run grows from 21 to about 22.4 CPU-minutes against 10.
     - medium
     - No net growth of devices, for example a StrongARM with a NAND SR latch of about 20
       devices against 30 today.
     - The 32-cycle ss timing of DR-10 again, and per-bench CPU times (R3-7).
   * - Q-5
     - Widening all W gates fourfold puts about 680 fF of gate on P1D and P1DB and cuts
       the delayed-phase gap at ff to 0.41 ns, yet still misses 0.1% at ss.
     - low
     - Meet R3-1 by bootstrapping rather than width, or budget the drivers and gap.
     - The clkgen bench with the changed gate loads at ff and ss.
   * - Q-6
     - The plan's switch-order rule, timing table, block table, the cint1 and cint2 load
       comments, the decide bench and the settle rig still assume shared plates.
     - low
     - Update them together with the netlists.
     - The decide bench rerun on the changed netlist.

The reviewer found these parts sound. P2R, made by a delay of 1.96 to 3.38 ns over the
corners, ends 0.79 to 1.29 ns before the next P1D and holds the comparator's input for
2.55 ns at ff and 4.31 ns at ss, -20 C. The shorter reset leaves residues that cost 0.16 dB
in the loop model. The new gates' charge injection changes the summing weights by 1.3 to
3.6%, which the loop shapes, and it cannot reach the integrators because their right
plates open first. No device sees more than the supply.

6 Repairs of the first circuit
==============================

The review of the first circuit ("Design review of the osaquad plan", section "Review of
the first circuit") raised R3-1 to R3-9. The repairs follow the plan as it now reads, so
they needed no review of their own. The table below gives what was done for each finding
and the run that covers it. "Design run" means a `signoff sim` run of the named bench on
this circuit, "CI run" the sign-off run recorded in section 4.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - label
     - repair
     - covered by
   * - R3-1
     - Every mid-rail switch is an NMOS device with a local bootstrap (bootsw.sp) or a
       boosted P2D phase referenced to VCM (bootvcm.sp). Once settled, no two terminals of
       a device see more than the supply, except the main switch's gate against its bulk
       while its channel is formed (up to 1.99 V at tt), and for a few hundred picoseconds
       after the clock edge the far side's old level adds up to 0.25 V.
     - The switch bench (design runs at tt and ss, -20 C: 120 to 350 Ohm over VCM +- 0.3 V
       at ss, -20 C); rows settling, iq_ratio and sqnr at every corner in the CI run.
   * - R3-2
     - T lowers the reference rails of all four Cs units of one side by 0.15 V, from a
       resistor string on the references, through the DAC's own switches, so the DAC
       gain applies to Y + T/4.
     - Ratio bench, injection weight per path and row inj_iq_ratio (at most 0.1%) in the
       CI run. The model test of the T-path taps waits for the model.
   * - R3-3
     - strongarm.sp holds a PMOS-input StrongARM latch with a NAND SR latch, reset inside
       P2, and the summing nodes are reset to VREFN.
     - Comparator bench: row comparator_offset over 30 samples in the CI run (missed,
       design failure 15); decision time at ss from design runs, 1.55 ns at -20 C and
       1.37 ns at 85 C.
   * - R3-4
     - The settle bench takes the DAC bits that change from comparators of the design,
       fired by the clock generator 1 mV past threshold, and its Q path goes from +1 to
       -1 with such a decision in the measured cycle.
     - Row settling in the CI run.
   * - R3-5
     - The ota bench adds a sampling-phase loop (feedback through the integrating
       capacitors, 32 units through the bootstrapped sampling switch), and the settle
       bench reads the sampled plates when P1 falls against the value held at the end of
       an 80 ns integrating phase. P1 is the edge that fixes the branches' charge, since
       their right plates open on it; the comparators kick the plates between P1 and P1D.
       The OTA runs twice its first current to meet 0.1% at ss (design failure 16).
     - Rows ota_pm_sample, ota_cm_pm_sample and sample_error in the CI run.
   * - R3-6
     - The loss was traced to the unsettled plates and the comparator's missed decisions
       (design failure 14). The repaired circuit gives 47.3 dB at tt against 49.3 dB for the
       ideal loop, within the 256-cycle record's spread over tone phase.
     - Row sqnr_tt in the CI run; the agreement row waits for the model.
   * - R3-7
     - Not repaired. The bootstrapped switches raised the whole-modulator transient from
       about 21 to 25 to 27 CPU-minutes in the CI run of section 4.
     - Section 4, from the CI run; the aim stays on the open-item list.
   * - R3-8
     - Done before these repairs (section 3.1): 53% of the recorded cycles kept equal
       codes at ngspice's default truncation tolerance.
     - The run of section 3.1.
   * - R3-9
     - The plan's budgets were corrected before these repairs. With the new switch gate
       loads a copy of the clock generator's deck reads a P1-to-P1D delay of 0.18 ns at ff,
       under the 0.2 ns of the plan's table; the boosted gates fall 0.08 ns later, so the
       sampling switches still open 0.26 ns after P1.
     - Clock generator and ratio benches (design runs).

Every transistor bench now starts from its operating point with the latches held by
initial conditions (code 0 at every comparator's output latch, the test latches low), or,
in the start-up bench, from every node at 0 V. A free operating point had left every SR
latch at its metastable point.

7 Repairs of the core before its layout
=======================================

A review of the repaired circuit ("Design review of the osaquad plan", section "Review of
the repaired circuit") raised R4-1 to R4-6. The repairs below follow the plan as it now
reads, so they needed no review of their own. "Design run" means a `signoff sim` run of the
named bench, "CI run" the sign-off run recorded in section 4.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - label
     - repair
     - covered by
   * - R4-1
     - bootsw.sp has XMNS, which feeds the boost capacitor's bottom plate from the input
       as soon as CK rises (design failure 18). The switch bench drives every bootstrap
       from the clock generator with the phases' real gate loads and reads the largest
       voltage across any two terminals of each bootstrap device and main switch over the
       whole run, gate to bulk of a formed channel excepted. At ff the edges still reach
       1.366 V after three recorded attempts (design failure 19).
     - Row switch_stress at tt, ss and ff, -20 and 85 C, in the CI run: met at tt and ss,
       missed at ff and on the open-item list with its best figure.
   * - R4-2
     - The ota bench's gain_db is the lowest incremental DC gain, CMFB closed, over
       +-0.3 V of differential output, with the gain at zero output beside it. The OTA's
       PMOS sources run at half their former current density, with new cascode bias levels
       and faster boosters (design failures 23 and 24).
     - Row ota_gain with the new figure, and every other OTA row, in the CI run. The
       model's gain against swing comes with the model.
   * - R4-3
     - Every PMOS device whose source is VREFP, the lowered rail or a rail switched from
       them sits in a well on VREFP (design failure 21). README states the order of
       supplies that remains.
     - Supply bench and row supply_order (at most 10 uA into an unpowered VDDD) at tt, ss
       and ff in the CI run. A start-up run with VDDD ramped last is not built (open item
       supply_ramp_order).
   * - R4-4
     - Not repaired here. The comparator's offset stays on the open-item list after three
       recorded attempts, and the plan now gives its evaluation window.
     - Row comparator_offset in the CI run (missed). The model's SNDR row, with each
       corner's thresholds and offsets, comes with the model.
   * - R4-5
     - The plan's budget is now 60 minutes of wall time on 8 cores and under 230
       CPU-minutes with everything built.
     - Section 4 records this CI run's per-bench CPU time beside the budget. The drawn
       first integrator, the model and the logic's flow will add theirs.
   * - R4-6
     - The settle bench's comparators drive the DAC's bit inputs directly (design
       failure 22).
     - Row settling in the CI run.

8 Crossed corners
=================

Each block's shortest bench was run once, outside CI, at corners that cross the
specification's ranges (`make crossed` on a clean clone of commit 6a29c06, 8 cores). Its
cells and benches are those of the CI run of section 4. The corners are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - corner
     - devices
     - supply
     - temperature
     - passives
   * - ss_cold_high
     - ss
     - 1.32 V
     - -20 C
     - worst case
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - best case
   * - sf_low
     - sf
     - 1.08 V
     - 27 C
     - typical
   * - fs_low
     - fs
     - 1.08 V
     - 27 C
     - typical
   * - ss_bcs
     - ss
     - 1.08 V
     - -20 C
     - best case
   * - ff_wcs
     - ff
     - 1.32 V
     - 85 C
     - worst case

The figures of that run follow, against the limits of the sign-off rows. The clock
generator's figures come from `signoff sim` runs of its bench in the same target.

.. list-table::
   :header-rows: 1
   :widths: 22 12 11 11 11 11 11 11

   * - figure (limit)
     - bench
     - ss_cold_high
     - ff_hot_low
     - sf_low
     - fs_low
     - ss_bcs
     - ff_wcs
   * - ota_gain (>= 60 dB)
     - ota
     - 66.04
     - 60.10
     - 62.82
     - 62.61
     - 65.05
     - 61.97
   * - ota_pm (>= 55 deg)
     - ota
     - 80.9
     - 78.8
     - 83.4
     - 84.7
     - 81.8
     - 80.3
   * - ota_cm_pm (>= 45 deg)
     - ota
     - 89.9
     - 90.9
     - 90.5
     - 91.9
     - 91.8
     - 89.8
   * - ota_pm_sample (>= 55 deg)
     - ota
     - 89.4
     - 87.1
     - 90.3
     - 89.5
     - 89.7
     - 88.1
   * - ota_cm_pm_sample (>= 45 deg)
     - ota
     - 99.7
     - 100.8
     - 101.0
     - 102.5
     - 82.1
     - 98.5
   * - settling (<= 14 ns)
     - settle
     - 7.82
     - 7.05
     - 8.63
     - 7.63
     - 7.85
     - 7.89
   * - sample_error (<= 0.1 %)
     - settle
     - 0.029
     - 0.052
     - 0.086
     - 0.055
     - **0.116**
     - 0.039
   * - iq_ratio (<= 0.1 %)
     - ratio
     - 0.0064
     - 0.0120
     - 0.0083
     - 0.0076
     - 0.0107
     - 0.0054
   * - inj_iq_ratio (<= 0.1 %)
     - ratio
     - 0.0035
     - 0.0135
     - 0.0040
     - 0.0074
     - 0.0160
     - 0.0050
   * - switch_stress (<= 1.32 V)
     - switch
     - **1.431**
     - 1.191
     - 1.194
     - 1.192
     - 1.253
     - **1.363**
   * - supply_order (<= 10 uA)
     - supply
     - 0.00004
     - 0.0070
     - 0.0013
     - 0.0002
     - 0.00004
     - 0.0070
   * - startup (<= 2 us)
     - startup
     - **stopped**
     - 0.344
     - 0.344
     - 0.375
     - 0.485
     - 0.344
   * - comparator decision time (ns)
     - comparator
     - 0.80
     - 0.85
     - 1.07
     - 1.16
     - **none**
     - 0.51
   * - comparator decisions against input (0)
     - comparator
     - 0
     - 0
     - 0
     - 0
     - **1**
     - 0
   * - non-overlap, P1 to P2 (ns)
     - clkgen
     - 0.61
     - 0.50
     - 0.63
     - 0.58
     - 0.57
     - 0.57
   * - P1 to P1D delay (ns)
     - clkgen
     - 0.29
     - 0.25
     - 0.29
     - 0.31
     - 0.32
     - 0.26
   * - P2 width (ns)
     - clkgen
     - 14.84
     - 15.01
     - 14.87
     - 14.88
     - 14.92
     - 14.88

Four cases failed, and each is on the open-item list with its figure.

- The switch bench reads 1.431 V at ss_cold_high, on XMNI, XMNH and XMND of the input
  bootstrap, the devices between the bottom plate and the gate or HOLD. These are the
  pairs of the falling-edge case of design failure 19, larger here because the slow
  devices discharge the gate later. The waveform was not read. ff_wcs repeats the ff
  figure of the CI run. The row is already open after three recorded attempts.
- The sampled error on W2Q reads 0.116% at ss_bcs, about 87 uV on a held value of 75 mV.
  Moving the second integrator's CMFB transfer from P1 to P1D brought it to 0.093%, but
  the next crossed-corner run (commit e6dccc6) showed W2's common mode 16 to 38 mV below
  VCM at ff_wcs and a start-up figure of 2.28 us there, so the change was reverted
  (design failure 28).
- The comparator bench at ss_bcs found its threshold, but one of the 1 mV steps past it
  (0.89 mV by the bench's reading) was decided against its input, so no decision time was
  read.
- The start-up run at ss_cold_high stopped with "timestep too small" at node VREFP 98 ns
  into the supply ramp. A copy of its deck at trtol 7 instead of 20, run by ngspice
  directly, ran to the end and read 0.44 us, so the circuit starts there, and the stop
  belongs to the bench's truncation tolerance.

No mend is kept for these cases, and each stays on the open-item list. The crossed
configuration keeps every case as a row for its next run. Of the failing corners only
ss_cold_high could also stand in the sign-off configuration, as the ss corner with its
supplies set to 1.32 V. The others cross passives or process against the locked corners.
The locked corners are unchanged.

9 The drawn first complex integrator
====================================

cint1 is drawn by layout/cint1.py with the kit's PCells. The capacitor array (layout/caps.py)
lies on top, the four switch groups and the shared VCM bootstrap (layout/boot.py) below it,
and the two OTAs (layout/ota.py, one cell placed twice, the Q copy mirrored about the I/Q
axis) at the bottom. Three channels of horizontal Metal3 tracks join them, with Metal4
stubs to the pins, and each Q net takes the row of its I mirror, so the wiring of the two
paths is one mirror image. The summing-node tracks run between VSS tracks, and where a DAC
plate, input or bootstrap net crosses a summing or right-plate net, it hops to Metal5 over
a VSS plate. The array is one common-centroid pattern of 112 units in which the I and Q
units of every branch share their centroid, inside a ring of 50 dummies on VSS. The OTA is
two mirrored halves with a common-centroid input pair. Each bootstrap's five NMOS devices
with bulk BOT sit in an isolbox. The cells are given in the next table, with the checks of
the configuration signoff/cint1.toml.

.. list-table::
   :header-rows: 1
   :widths: 18 22 24 36

   * - cell
     - size
     - devices drawn
     - checks
   * - cint1
     - 262.6 x 343.5 um
     - 1064 (fingers apart)
     - DRC zero, LVS matched, extracted
   * - ota
     - 112.7 x 119.2 um
     - 390 fingers, 4 MIM
     - DRC zero, LVS matched
   * - bootsw, bootvcm
     - 19.6 x 16.3, 26.6 x 23.3 um
     - 9 MOS, 1 MIM each
     - DRC zero, LVS matched

Magic extracts every gate finger as a device of its own, 1064 devices in cint1 against the
schematic's 398 with its capacitors. The netlist that every bench simulates is Magic's
with the fingers of each transistor joined into one device of ng fingers, their junctions
summed by net (layout/merge.py), and every wiring capacitor kept. Magic does not extract
the isolated p-well of a bootstrap, so its junction to the n-ring is added from the drawn
isolbox at 0.75 of the kit's zero-bias figure (34.5 fF for bootsw, 51.2 fF for bootvcm).
The configuration names this netlist as its extraction, and signoff checks that it matches
the schematic and holds Magic's capacitance. The two netlists were compared at tt (design
runs on commit 062d89a) in the next table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - fingers apart
     - fingers joined
     - CPU, apart and joined
   * - ota bench, 27 C: gain, pm, cm_pm
     - 64.02 dB, 82.1, 109.3 deg
     - 63.87 dB, 84.2, 108.3 deg
     - 5.9 and 1.2 min
   * - ota bench, 27 C: pm_sample, cm_pm_sample
     - 85.2, 117.2 deg
     - 86.1, 116.1 deg
     -
   * - ratio bench: iq_ratio
     - 0.180 %
     - 0.110 %
     - 4.1 and 1.9 min

The joined netlist reads the phase margin 2 degrees higher. The ratio figures differ by
more than the circuit's own I-to-Q error because, on the extracted netlist, the ratio
bench's fit leaves residuals of 340 to 620 uV, a measure of the charge that its linear
model does not hold (design failure 35).

The ota bench now instantiates cint1 itself, frozen once in each phase, and reads the
OTAs in place: the loop gain is the OTA's transfer (output over summing node, with a test
current into the summing nodes) times the network's (summing node over output, with a test
current into the outputs), and the CMFB loop is broken at its node as before. The DC gain
sweep holds the summing nodes through 100 MOhm as before.

The figures of the rows that instantiate cint1 are given in the next table, from the CI
sign-off run of commit d786ab3 on the extracted netlist, beside those of the CI run of
commit c74912b on the schematic. Each is the worst over the corners and temperatures that
its row names.

.. list-table::
   :header-rows: 1
   :widths: 22 14 22 22 20

   * - row
     - limit
     - schematic (c74912b)
     - extracted (d786ab3)
     - status
   * - ota_gain
     - >= 60 dB
     - 60.70 dB, ss 85 C
     - 60.09 dB, ss 85 C
     - met
   * - ota_pm
     - >= 55 deg
     - 71.5 deg
     - 81.1 deg, ff 85 C
     - met
   * - ota_cm_pm
     - >= 45 deg
     - 89.5 deg
     - 97.3 deg, tt 27 C
     - met
   * - ota_pm_sample
     - >= 55 deg
     - 85.7 deg
     - 84.9 deg, ff -20 C
     - met
   * - ota_cm_pm_sample
     - >= 45 deg
     - 80.7 deg
     - 87.5 deg, ss -20 C
     - met
   * - settling
     - <= 14 ns
     - 10.47 ns
     - 14.28 ns at ss 27 C; no figure at ff and tt 85 C
     - missed
   * - sample_error
     - <= 0.1 %
     - 0.099 %
     - 0.25 % at tt -20 C; no figure at ff and tt 85 C
     - missed
   * - iq_ratio
     - <= 0.1 %
     - 0.010 %
     - 0.138 %, ss
     - missed
   * - inj_iq_ratio
     - <= 0.1 %
     - 0.007 %
     - 0.246 %, ss
     - missed
   * - startup
     - <= 2 us
     - 0.50 us
     - 0.50 us, ss
     - met

The OTA figures are read in place now, so the margins are those of the drawn OTAs in their
network. The misses all come from the summing and right-plate nets' wiring. The array and
the channels give each summing node 83 to 90 fF and each right plate 103 to 109 fF, where
the schematic had assumed 4 and 10 fF, and small couplings of those nodes to plates that
move between the phases. Design failures 34 to 36 give the four repairs: the bias lines
shielded from the phases (which mended the start-up time and the common-mode step), the
array's wiring lightened, the OTA's CMFB node lightened, and the summing nodes shielded
from the DAC plates, the inputs and the bootstrap plates in the channels and the switch
groups. A further change of the array, which moved its DAC units to the outer rows, read sampled
errors of 0.23 and 0.35 % in design runs at tt without the channel shields (commit
297d35d) and is not merged. The rows stay on the open-item list
with their figures.
