Design failures
===============

Each entry below is a failure met while building laimix, with its cause and
its fix.

1. Common-gate transconductance short by a third
------------------------------------------------

A common-gate device of 48 um at 1.2 mA gave g_m + g_mb of only 13 mS at tt
(replay of one device at the planned bias, V_sb = 0.45 V), against about
20 mS needed for a 50 ohm input. At L = 0.15 um the device is velocity
saturated, so g_m/I_D stays near 14 /V in the region the plan assumed. The
width was raised to 240 um (48 fingers of 5 um), which gives 21 mS at tt and
still only about 165 fF of gate capacitance.

2. Common-gate headroom with regular-threshold switches
-------------------------------------------------------

With nfet_01v8 switches (64 um) the quad common source sat at 0.65 V at
ss_cold with the gate at VDD, because body effect raises the switch threshold
to 0.89 V there. That left the common-gate device about 30 mV above the
specification's V_dsat + 50 mV once the RF node rises with high resistors.
The switches were changed to nfet_01v8_lvt of the same size, which lifts the
common source by 110 mV at ss_cold and still leaves the switches 0.3 V of
V_ds.

3. Replica current error from unequal sink drain voltages
---------------------------------------------------------

With the IREF diode's drain at its gate voltage (about 0.87 V) and the core
sinks' drains at the RF node (0.45 V), the mirrored currents were about 4 %
off, and the core-load drop missed the resistor drop by 28 mV at tt and
98 mV at ss_cold (block bench of laimix_replica with stand-in loads). The
diode and every sink inside the replica block were cascoded on VBCG, so their
drains sit at the RF-node level like the core sinks. The error fell below
8 mV at every corner.

4. Pull-up threshold of regular PMOS in the replica
---------------------------------------------------

pfet_01v8 at 5 um fingers has a threshold near 1.1 V at ss_cold, which left
the OTA tail and the VBCG current source in triode at 1.62 V (block bench of
laimix_replica). Every PMOS of the block is pfet_01v8_lvt.

5. IREF pin overshoot during the supply ramp
--------------------------------------------

While VBCG is still low the diode's cascode cannot conduct, and an ideal
IREF source pushed the pin to 2.66 V at ss_cold during a 1 us supply ramp
(block bench of laimix_replica). A start-up PMOS from IREF to the diode's
drain, gated by VBCG, carries the current until the cascode takes over, and
is off in operation. The pin now peaks at 1.38 V.

6. LO buffer bias pulled off its trip point by a MOS feedback resistor
----------------------------------------------------------------------

The first LO input stage closed its self-bias through a long transmission
gate. Its conductance differs between the high and low halves of the
rail-to-rail swing at the inverter output, so the gate bias settled 0.16 V
below the output's mean (0.81 V against 0.97 V, mixer bench at tt, 611 MHz).
The duty cycle of both quad gates fell below one half, the gates crossed at
1.18 V with the quad common source near 1.0 V, and both switches were off for
79 ps a crossing, with the common-gate V_ds - V_dsat down to -25 mV. The
feedback resistor is now a res_high_po of about 100 kohm, which is linear, and
the gates cross near 1.78 V with no both-off time at either band.

7. Test-mode commutation read before the LO bias settled
--------------------------------------------------------

The testmode bench read Delta from an LO transient that ended 7 ns after TEST
was released. At ss_cold the LO self-bias loop crosses unity near 9 MHz, so
its bias was still moving and Delta read 315 ps against 88 ps in the mixer
bench. The transient now runs to 30 ns and Delta reads 107 ps at ss_cold.

8. IF offset at its limit with loads near the triode edge
---------------------------------------------------------

With 160 / 2 um loads (W/L = 80) the 3 sigma IF offset of the worse LOPOL
state read 24.7 mV at ss_cold against the 25 mV limit, with the test-mode
gain at 31.6 dB. The loads sat close to the triode edge there, so their r_ds
turned every sink and load current mismatch into a large output step. The
loads and the replica load were lengthened to 2.5 um (W/L = 64, x = 1.37 at
ss_cold). The 3 sigma offset then read 19.8 mV in the sign-off run, and the
gain at ff_hot fell by 0.4 dB.

9. LO loop margins lost between ac plots
----------------------------------------

The loops bench compared the two LO phase margins as vectors after the last
ac run, but each ac run opens a plot of its own, so the vectors of the first
phase were out of scope and the run failed at ff_hot. The margins are now
carried as control variables.

10. Test-mode IF path pole below 200 MHz at a hot crossing
----------------------------------------------------------

On the extracted core the test-mode IF path, from the RF nodes to the IF
pins, read its -3 dB point at 203 MHz at ff_hot and 199 MHz at ss_hot_reslow
(testmode bench, if_pole_mhz). The core's IF node alone sat near 325 MHz. In
test mode the followers also drive the tester pins (2 pF each through the
transmission gates), and at hot corners their g_m and the gates' on
resistance fall. The follower current was raised from 0.5 to 0.75 mA and the
transmission gates were doubled, which gives 230 MHz at ss_hot_reslow and
234 MHz at ff_hot for 1.1 mW more at tt.

11. All four switches off with no LO
------------------------------------

With no LO in mixing mode, each phase's self-biased inverter sat at its trip
point, and the limiting inverter, drawn to the same ratio, idled mid-rail.
The mux thresholds turned that into both quad gates at 0 V, so the RF nodes
and common sources discharged and the input was unmatched. The limiting stage
now trips 60 to 85 mV above the self-bias point (a regular-threshold NMOS
against lvt devices), so with no LO both gates rest high. The feedback
resistor was cut from about 100 to 20 kohm, because during a supply ramp the
drop across it outweighed that offset in 13 of 300 mismatch samples at
ss_cold (idle bench, schematic, `signoff sim signoff/laimix.toml idle
--corner ss_cold --samples 300`). With 20 kohm all 300 samples hold the lower
gate above 0.99 VDD.

12. LO buffer stopped mixing at ss_cold with a weak LO
------------------------------------------------------

With regular-threshold devices the LO input inverter ran in weak inversion at
ss_cold (about 2 uA) and lost 6 dB at 1.41 GHz (ac runs of the input stage on
the schematic), so an LO of 0.15 V peak per side could not keep the chain
switching and both gates drifted low. The input
stage is now lvt at 100 to 630 uA over the corners and gains 15 to 17 dB
there. The pre-driver PMOS was widened from 8 to 12 um to take back the
overlap that the idle offset adds, which had pushed gain_flatness to 2.89 dB
at ss_cold (mixer bench, schematic).

13. Start-up row read only the bias nets
----------------------------------------

With the LO running, the core was still unbiased several hundred
nanoseconds after a 200 ns supply ramp. The load gates (VBL) rode up with
VDD, and the replica OTA's 5 uA tail pulled their 6.4 pF down slowly. The
start-up bench read only the bias nets and took its last sample as the final
value, so the row passed. An inverter on the replica drain now holds a
pull-down on VBL until the replica load carries its sink current. The bench
reads the RF nodes, the common sources and the IF common mode as well, each
averaged over 16 LO periods, with the LO absent, present, removed and
returned. On that bench the first-cut replica settled in 1.13, 1.17 and
1.18 us (tt, ss_cold, ff_hot, schematic), and the pull-down brought this to
0.62, 0.67 and 0.87 us.

14. Model direct gain missed with the output conductances added in parallel
---------------------------------------------------------------------------

The direct gain took g_ds,D as the sum of the load, CG and switch output
conductances. The three sit in a stack, not in parallel, so the sum read
4.1 mS against a 1.46 mS load at tt and the direct gain fell 7.9 dB below the
transistors (model bench, extracted core). A second form degenerated each
conductance by the node below it (the CG by the 50 ohm source, the switch by
the CG), which left almost the load alone, and model_direct read +0.47, +1.81
and +0.25 dB (tt, ss_cold, ff_hot), a miss at ss_cold. An AC run of the
schematic at ss_cold showed why: the conducting switch, with the load on its
drain, raises its source impedance to (1 + g_ds,sw / g_load) / gm_sw, and the
cs node swung 3.3 times the pin voltage. The CG device's g_ds working into
that node takes back g_ds,CG (g_load + g_ds,sw) / gm_sw of the signal. The
model now solves the stack exactly (g_m + g_mb + g_ds of the CG over the load
plus that term), which reproduced the schematic's AC gain of 36.04 within
0.2 %, and model_direct reads +0.47, +1.14 and +0.25 dB on the extracted core.

15. Two-tone IIP3 set by the triode loads
-----------------------------------------

The first cut gave a two-tone IIP3 of -13.57 dBm at tt on the schematic
(`make iip3`), short of the stretch limit of -12 dBm. A copy of the two-tone
testbench that also saved the internal nodes and drain currents showed the
common-gate pair's current at -3.3 dBm and the loads' current at -8.1 dBm,
but the voltage at the core's IF nodes at -14.6 dBm. The source followers
improved it by 1.0 dB. The loads sat at a 0.449 V drop, where their curvature
against current is steep, and a DC sweep of one load put 43 dB of IM3
under the fundamental at that bias and 48 dB at a 0.423 V drop. The core is
drawn, so the replica's reference resistor was shortened instead. A 0.43 V
drop gave -12.46 dBm and a 0.42 V drop -11.84 dBm (twotone bench at tt,
schematic). The second was kept. It costs 0.7 to 1.6 dB of gain over the
corners and leaves every other row met (mixer, s11, testmode, oppoint,
lorange, model, loops and startup benches on the extracted core). The
attempts and their rows are in runs/iip3_attempts.md.

16. Metal1 minimum area on the LO buffer's far gate contacts
------------------------------------------------------------

The first draw of laimix_lobuf failed DRC on metal1 minimum area (m1.6).
Multi-finger devices with 0.15 um fingers take their gate contacts at
alternate ends, and the far-side contacts, which the routing leaves alone,
kept the generator's small metal1 pad. Each of those pads is now grown to
0.29 by 0.33 um, and short fingers also get a poly bar across their near
contacts so that every finger is driven from the routed side
(layout/laimix_lobuf.tcl, "far-side gate contacts").

17. Poly spacing and metal1 area in the IF buffer's first draw
--------------------------------------------------------------

The first draw of laimix_ifbuf failed DRC in three places: the poly bars
that join the PMOS transmission-gate fingers sat 25 nm inside poly spacing
(the bars were moved out), the followers' unused gate-contact pads were under
the metal1 minimum area (lengthened, as in failure 16), and the TEST
inverter's two gate contacts, facing each other across the centre line, left
their poly heads 0.175 um apart, less than poly spacing. The two gates are
one net, TEST, so a poly strip now joins them.

18. Replica wire loads with no drawn counterpart
------------------------------------------------

cells/laimix_replica.sp carried capacitors that estimated the block's own
wiring. With the block drawn, LVS counted them as devices the layout lacks,
and on the extracted block they would have added to the wiring that
extraction already gives. They were removed; the wires between blocks stay
estimated in cells/laimix.sp.

19. Circuit faults missed once their blocks were drawn
------------------------------------------------------

With all four blocks given layout keys, neither circuit fault of
signoff/laimix.toml failed its row: swapped_mux_select left testmode_yield
met and replica_quarter_load left headroom met. Both patches changed only the
schematics of the LO buffer and the replica bias, while every bench now
simulated those blocks extracted from their layout. Each patch now makes the
same slip in the layout script as well (the TEST and TESTB lines cross over
on metal4 before the XN phase; the replica load gets two more fingers and
the reference resistor moves over by their width), and each fault entry
redraws its block. Both faulted layouts are DRC-clean and match their
faulted schematics in LVS, so each stays a slip that a designer could make.

20. Test-mode replay stopped at a crossing corner
-------------------------------------------------

At the crossing ff_hot_lowv, mismatch sample 4 of the testmode bench failed
with every block extracted: the replay deck, which drives bare switches with
the recorded quad nets, stopped 2.6 ns into its transient on a time step too
small at the source that drives the replica's mirror net. The recorded
waveform there is smooth, and the same deck with Gear integration runs to the
end. benches/testmode.py now reruns a replay that stops on a too-small time
step once with Gear integration, and prints a line that says so in the run's
log. Every other failure still voids the run.

21. Core layout fault no longer applied
---------------------------------------

After the drawing procedures moved from layout/laimix_core.tcl into
layout/lib/draw.tcl, the core's layout fault (quad_dummy_on_gp.patch) failed
to apply, because one of its hunks added an erase procedure beside the
procedures that had moved, and signoff/laimix_core.toml failed its faults
check on a clean clone. The patch now erases the dummy's gate tie in place,
next to the quad rows. The faulted layout fails LVS with one more
nfet_01v8_lvt than the schematic has, gated by GP.

22. Named runs of an image-reject deck all ran alike
----------------------------------------------------

The first decks of laimix_ir looped over run names such as 1430_300 and
compared them with ``if $run = 1430_300`` to set each run's parameters.
ngspice reads both sides of such a comparison as numbers, so a name that is
not a number never matched, every run kept the deck's defaults, and the
measurement test's image run read the wanted tone again. A name given with
``set name = 1430_300`` was cut to 1430 as well, so two runs wrote the same
record. The decks now loop over run numbers, and each run sets its record's
name as a quoted string (``set name = "1430_300"``). The known-answer test of
the image measurement runs its four cases as four written-out analyses.

23. A limiting LO amplifier ahead of the polyphase skewed the quadrature
------------------------------------------------------------------------

The first laimix_lobuf_iq amplified the LO on each side with two inverters
that limited with 0.15 V at the pins, and fed the four-stage polyphase with
a square wave. A harmonic made ahead of the polyphase leaves it in the phase
order of the fundamental, not that of a square wave of the four phases, so
the third harmonic (at 1524 MHz for a 508 MHz LO, inside the network's band)
and the common-mode second harmonic moved the chains' crossings differently
on I and Q. The quad gates were 9 degrees out of quadrature at a 508 MHz LO
and 2 degrees at 591 MHz, and the image rejection at tt was 22 dB. An ideal
linear amplifier in its place gave 0.05 degrees. The LO amplifier is now a
single linear self-biased inverter that drives the polyphase to 0.15 to
0.3 V, and a copy of the chain's input stage after each polyphase output
(laimix_lopamp) lifts the LO back above 180 mV at the chain inputs. Its
distortion is alike on all four phases and costs no quadrature. The gates
are now within 0.55 degrees of quadrature at 508 to 1532 MHz at the three
corners. The figures of this note and the next come from scratch runs of
the whole laimix_ir on the schematic, which were not kept.

24. Second harmonic of the LO amplifiers at ss_cold
---------------------------------------------------

With linear LO amplifiers, ss_cold still showed 3 degrees of quadrature
error at a 508 MHz LO. The self-biased inverters run lopsided there, and
their outputs carried 23 % of second harmonic in common mode. After the
polyphase, the phase amplifiers' own even-order curvature mixed it with the
LO into the fundamental, with opposite signs on I and Q. A self-loaded and a
cross-coupled inverter on each amplifier output, 0.35 of its width, load
the common mode and leave the differential LO alone. The second harmonic
fell to 9 % and the error to 0.6 degrees, for 2 mW at tt with a 1.41 GHz LO.

25. Image readings moved from one window to the next
----------------------------------------------------

The first irr runs of the finished LO path were refused by their own
settling test: the 20 MHz image reading moved by up to 3 dB between windows
25 ns apart. Three causes were found. A 20 ps step drew the LO edges coarsely
enough that the reading changed by 1 dB with reltol (1e-3 to 1e-4); a 10 ps
step at reltol 1e-3 reads within 0.1 dB of reltol 1e-5 at tt for 10 % more
time (scratch runs of the 1.43 GHz band on the schematic, not kept). The sum tones at the IF pins (2 LO plus and minus the IFs, about 1.3 mV
in the 611 MHz band, four times the image) leaked into the fit through the
trapezoidal weights of uneven steps, and are now fitted and dropped
(benches/image.py, with a test on uneven steps). A quadratic drift left part
of the AC-coupled output's decay in a one-period window, and the drift is
now cubic. At tt the readings now move by less than 0.2 dB over 25 ns.

26. laimix_ir over its CPU budget
---------------------------------

laimix_ir took 80 core-minutes of CI against its 45, and 72 on a quiet
machine. A mixing run costs what its time points cost, and at the default
trtol the truncation test, not the step bound, set them: it cut the step at
every LO edge, and 36,000 of the 150,000 steps of a 2 us start-up ramp were
rejected. A larger step bound alone saved nothing, since a 20 ps bound took
as long as 10 ps with fewer, harder points. With trtol at 14 the bound sets
an even grid: the image-rejection decks run on an even 15 ps step in 60 %
of the time of the 10 ps step, the start-up ramp in 55 %, and KLU takes
10 % off every run. Against a 5 ps step at reltol 1e-5, 15 ps read the gain
within 0.006 dB and the image rejection within 0.26 dB at tt, ss_cold and
ff_hot; an even 20 ps step read the ff_hot image 3 dB off at 44 dB, and in
the yield deck left 19 of 30 mismatch samples refused by the settling test
against 2 at 15 ps. The start-up windows after an LO event went from 0.4 to
0.25 us, since those events settle within 0.05 us. Windows of the mixing
decks could not be cut: ending the yield runs 10 to 25 ns earlier left 13
to 18 of 30 samples refused. The figures of this note so far come from
scratch runs on the schematic, which were not kept. laimix_ir then took
46.8 to 55.0 core-minutes in the clean-clone CI runs of README section 5,
still over its 45 (note 28).

27. A loop that balances the paths' currents, tried for the yield
-----------------------------------------------------------------

The second recorded attempt on ir_irr_yield held each path's DC current
with a loop (laimix_hold_iq, not committed): 100 kohm from each output
and 150 kohm to ground give each path's common mode at 3/4, an NMOS pair
(30 / 2 um, 15 uA a side) compares them, and its drains steer the I and Q
halves' gates, now separate nodes, each fed from VBCG through 1.3 kohm and
decoupled by 1.8 pF, with PMOS mirrors supplying the pair's standing
current; 1.6 pF between the two common-mode nodes sets the loop's pole. In
test mode at ss_cold the core's I and Q path gains of 12 mismatch samples
came within 0.45 dB of each other (0.20 dB rms), against 2.7 dB (1.5 dB
rms) without it, and in a signoff
run of the configuration every one of the 22 samples that settled reached
32.8 dB or more. It was not committed, for three reasons. A first version
drew the pair's 60 uA from VBCG, which sank the replica's common-gate bias
and cost 6 dB of gain at ss_cold. The settling test refused 8 of the 30
samples, against 2 without the loop, since the loop settles over the first
80 ns of each run and the readings of a few samples wander by a part in
300 of the wanted gain; that wander is there without the loop too (its
cause is in note 28). A tone near 533 MHz, 3 mV at the quad gates and
0.1 mV at the IF pins in runs of 300 ns, was first taken for one that the
phase chains make in some mismatch samples; note 28 shows that the 15 ps
time step makes it. And the nominal image rejection of the 611 MHz band at
ss_cold fell from 31.3 to 30.1 dB and 32.6 to 30.3 dB, 0.1 dB from its row's limit,
so the split gate nodes or the sense network also change the paths'
balance at the LO's second harmonic. The figures of this note come from
scratch runs on the schematic, which were not kept.

28. laimix_ir's CPU budget, the third recorded attempt
------------------------------------------------------

The third attempt looked for time points that the image-rejection and yield
decks could drop, and found none that keeps their figures (scratch runs on
the schematic of commit 6447630 with the drawn replica, which were not
kept; references on a 5 ps step at reltol 1e-4).

- Coarser steps in the 611 MHz band, whose LO period is 2.3 times that of
  the 1.43 GHz band, over its 18 readings at tt, ss_cold and ff_hot: on an
  even 20 ps step the settling test refused one (ff_hot, 20 MHz IF, SB
  low), and the others read within 0.4 dB of the reference; on even steps
  of 25 to 40 ps, and on steps of one LO period over 48 and 40 (34 to
  42 ps), it refused 6 to 12, against none at 15 ps. The 1.43 GHz band on
  steps of an LO period over 36 and 40 (19.8 and 17.9 ps) read the image
  rejection at tt up to 3.1 dB off the reference, where 15 ps reads within
  0.15 dB at tt and 0.4 dB at ss_cold and ff_hot up to 46 dB (1 dB at
  51 dB). The step is set by the chains' edges, whatever the LO
  frequency.
- Changing sources with alter in place of alterparam and reset, so that the
  netlist is read once a deck, gave the same figures to the last digit but
  no saving: a reload costs about 0.5 s against 20 to 28 s of transient a
  run.
- The windows are held by the circuit, not by the output coupling. With
  the coupling capacitors at 0.65 pF in place of 1.8 pF (gain 0.26 dB lower)
  the readings of ss_cold yield samples 1, 4 and 11 moved from window to
  window just as before. Read over two IF periods with a quadratic drift,
  their image rejection converges only after about 200 ns (to 24.77, 27.15
  and 25.30 dB). Over one period, with the bench's cubic drift, it moves
  with the window's position over 0.6, 2.0 and 1.1 dB between 150 and
  250 ns, on steps of 7.5, 10 and 15 ps alike. The movement repeats with
  the IF period and grows with the RF level, as a part of the periodic
  content at the IF pins taken up by the drift polynomial would.
- The yield bench's readings are nonetheless sound. The 30 ss_cold samples
  were run to 250 ns and read over two IF periods with a quadratic drift,
  averaged over windows ending at 200 to 250 ns (each window's reading
  lies within 0.15 dB of that mean in 20 samples and within 0.6 dB in
  all, the widest being samples above 35 dB). The bench's own readings at
  125 ns lie within 0.8 dB of them (0.26 dB rms), and every sample falls
  on the same side of 25 dB; 22 of 30 reach it (0.73).
  The two samples that the settling test refuses, 4 and 26, read 27.2 and
  31.3 dB there. A quadratic drift in the bench's one-period windows at
  125 ns would have been refused in 22 of 30 samples, since the drift
  still bends more than a quadratic there.
- The tone near 533 MHz of note 27 is the step's: 1000 steps of 15 ps are 21
  periods of the 1.4 GHz LO, so the step's error repeats every 15 ns and
  makes tones at multiples of 66.7 MHz (533.3 and 866.7 MHz). On a 10 ps
  step it is gone, and tones at 600 and 800 MHz, multiples of 200 MHz, take
  its place.

Where the time goes: a point costs what its devices cost (the device load
is 74 % of a run's time, at 4.3 Newton iterations a point), and 99 of the
273 transistors of a laimix_ir time point are the drawn replica's fingers.
The yield bench alone runs 60 mixing runs of 8,343 points, 20 to 25
core-minutes. The same yield run took 22 to 28 s of transient analysis
alone on this machine within one hour, and 25.5 to 30.5 s with seven copies
beside it, so the spread of the CI figures (46.8 to 55.0 core-minutes in
README section 5) is the machine's. Three recorded attempts (notes 26 and 28, and the job split
of README section 5) found no window, tolerance or shared run that takes
laimix_ir under 45 core-minutes without refused runs or moved figures;
the budget stays open in signoff/pending with its best figure, 46.8 in the
CI run of commit e918e80.
