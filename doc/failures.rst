Design failures
===============

Each entry gives what failed, its cause and the fix. Entries are grouped by block and kept in the
order they were met.

Bandgap
-------

Power-down leak through the input pair
   Pulling the amplifier output to VDDA in power-down, with the pair inputs at 0 V, turned the input
   PMOS on backwards and drew 26 uA. The amplifier was changed to a current-mirror amplifier, so its
   output is no longer a pair drain.

Output swing too small
   A plain PMOS pair into an NMOS mirror could not rise above its own tail node, below the level the
   PMOS gates need, and VBG ran to 3.5 V. Fixed by the same current-mirror amplifier.

Zero-drift point at 1.23 V
   The core has its flat point near 1.23 V, not 1.20 V. VBG is now taken from a 1:40 divider on the
   core's top node, with 12 um and 20 um trim segments in the resistor legs.

Loop latch at -40 C
   At the slow corner the operating point latched with the core's top node at VDDA, because the
   self-biased tail outgrew the PMOS mirror once the common gate went low. A four-unit degeneration
   resistor under the tail fixed it.

Start-up latched "running" with the core off
   The first injector pulled the amplifier output down in nanoseconds, the Miller capacitor dragged
   the core's top node to -1.7 V, the latch flipped and the core stayed off. The injector was limited
   to about 1 uA (an 80 um stack), the sense device made four units wide and the hold weakened.

Start-up forced to "running" in power-down
   A zero-current latch held at "running" during power-down stays there after pd is released, so the
   core never starts. Power-down now arms the start-up (sense node low, injector cut by a series
   switch), and it fires on the falling edge of pd. It draws no current in power-down.

Bias outputs at 154 nA
   Five output units also carried the divider current. Seven units brought each output to about
   110 nA.

Amplifier offset 0.7 mV to 0.8 mV
   The mirrors, in moderate inversion, dominated the offset rather than the pair. Longer mirrors
   (stacks of 200 um and 120 um) and a W = 160 um pair brought the sigma to 0.40 mV.

Headroom latch at the fast corner
   Mirrors at W/L = 1/100 needed 2 V of gate drive at high current and starved the pair. The loop then
   held VBG at 4.3 V, and start-up took up to 1.6 ms. W/L = 1/40 fixed it.

False operating point
   One mismatch sample gave VBG = 2.5 V from an operating point, which is not an equilibrium, because
   a transient started from it settles to 1.2056 V. Operating points of this block are only trusted
   where a transient agrees.

Supply ripple through the common PMOS gate
   An AC sweep from VDDA read VBG at -9.3 dB at 1 kHz and 0 dB at 10 kHz (tt), and 100 mVpp of
   1 kHz ripple put 42 mVpp across the piezo. The 7 pF Miller capacitor from the amplifier's output
   to the core's top node also tied the common PMOS gate to that node, so once the loop gain fell
   every PMOS source passed the ripple into the core. The capacitor now feeds the cascode node of
   the input leg, whose cascode carries its current on to the common gate, and a second 7 pF refers
   that gate to VDDA. VBG now rejects 55 dB at 1 kHz and at least 34 dB up to 100 kHz at tt, slow and
   fast.

Core back at zero current after the start-up let go
   With the capacitor on the cascode node, the core's top node rose by volts within microseconds of
   the core starting and lifted that node past the cascode's gate through the capacitor. The cascode
   stopped, the common gate rose unchecked, and the core fell back to zero current. A diode on the
   cascode node bleeds it back within about 25 us.

False operating point with a wide bleed diode
   A wide diode held the cascode node down for good, but bandgap_tc at the fast corner then read VBG
   at 4.341 V at the sweep's hot end: the DC sweep found a second operating point with the common
   gate low and the core's top node at VDDA. A long, weak diode (W 0.42 um, L 20 um) leaves only the
   intended point; bandgap_tc reads 18.2, 18.6 and 18.4 ppm/C at tt, slow and fast, and startup
   0.19 ms, 0.30 ms and 0.17 ms.

VBG at 3.3 V after the enable edge
   With the common gate held to VDDA by 7 pF, the start-up's pull on the gate went on past its level
   before the latch let go (it flipped near four times the run current), and the amplifier, with
   about 170 nA, needed tens of microseconds to lift the gate back. VBG rose to 3.31 V about 20 us
   after the enable edge at tt, against 1.43 V on the previous bandgap, and VCM to 1.67 V, whose
   follower sinks only its bias. vgamp then rang as VCM came back, its regulation window passed
   while IOUT crossed VCM, and the hold released at code 40 with IOUT 0.6 V from VCM at the slow
   corner. The release times in the references run then no longer matched the channel's, and the
   model's wake-up read 14.7% off at code 00 and code FF into 10 nF at the slow corner. A sense device
   of 8 units took VBG's peak to 2.61 V, 16 units to 1.79 V and 32 units to 1.21 V. With 32 units the
   latch flips while the core still runs below its current; the start-up after the enable edge takes
   0.72 ms at the slow corner instead of 0.30 ms (2 ms allowed), and the model reads within 6.3% at
   every corner.

Slow restart after a short power-down or on a slow ramp
   At 3.0 V and -40 C, after a power-down of 5 us to 50 us, the bandgap alone at the slow corner
   brought VBG within 1% only 6.2 ms to 18.8 ms after the enable edge, and the channel's wake-up took
   up to 18.3 ms against 10 ms. On a 10 ms VDDA ramp with PD low VBG needed 9.6 ms after VDDA
   reached its level, against 2 ms. The latch let go once xm12's current outran the hold, which at
   3.0 V is about a tenth of the run current, with core_top at 0.4 V to 0.5 V. There the PNPs carry
   almost nothing, the divider takes all of the current and the loop has no gain. After a long
   power-down the amplifier's mirrors wake only once the core has started; after a short one they
   were still at their running levels, so xm8 lifted the common gate while xc1 held the cascode node
   above its gate, and the core fell back into that state and crept out of it over milliseconds.
   A threshold device on core_top that holds the latch until core_top passes 0.57 V to 0.93 V over
   the corners (xm23, xm24) cut the worst restart in the bandgap alone to 3.0 ms, but the core still
   fell back after the release. A series device that fades the pull as core_top nears that level
   (xm25), added to it, read 16.3 ms, because the core fell back all the same. Clearing the mirrors
   in power-down (xm26 to xm28) as well brings the restart to 0.33 ms to 0.36 ms after 5 us to
   160 us, and VBG settles before VDDA reaches its level on 3 ms to 30 ms ramps at tt, slow and fast.
   The restart testbench reads wake-ups of 2.5 ms to 3.5 ms at the slow corner and at tt at 3.0 V and
   -40 C, where the previous bandgap never came back inside its 7 ms windows.

Reference buffer
----------------

Phase margin of 48 degrees
   Large mirror gates put poles near the crossover. Smaller mirrors and an 8 pF Miller capacitor
   brought it to 69 degrees or more.

VCM - VREFL off centre
   VCM - VREFL read 511 mV against 502 mV at the typical corner, a gain error of +1.8% before
   mismatch. The lower leg's trim assumed an Rs_n of 2.8 Mohm, but the gain network's Rs_n is
   5 Mohm, so less current flowed in the lower leg. After the ladder unit was widened to 1.41 um the
   figure also spread with the resistor corner (503.5 mV fast, 516.2 mV slow), because the ladder's
   input resistance loads VREFL and no longer tracked the divider's 0.35 um units. The divider is now
   built from the ladder's own unit, with the lower leg trimmed to two 594.3 um segments, and reads
   500.6 mV to 502.0 mV over tt, slow and fast (0.4181 to 0.4186 of VBG).

Supply ripple through the PMOS output
   With the bandgap's common gate referred to VDDA, the buffer's PMOS output under its Miller
   capacitor still had its gate tied to VCM, and the channel rejected only 25.4 dB at tt (code FF,
   4 kHz, 5.36 mVpp for 100 mVpp). An NMOS output under the capacitor against a PMOS load whose gate
   follows VDDA met the rejection (34.8 dB at tt), but VCM sources up to 2.6 uA at code 00, so the
   load needed 56 units (4.3 uA at tt) and the channel drew 14.5 uA at tt against 13 uA. At the slow
   corner the load's bias falls faster than the demand: with 44 and 40 units the output device was
   starved at code 00 and the operating point read 0 V across the piezo. VCM only ever sources
   (0.6 uA at code FF to 2.6 uA at code 00), so the output is now an NMOS source follower from VDDA
   with a two-unit bias sink and the compensation capacitor on its gate to VSSA, and the input pair's
   sides are swapped because the follower does not invert. The channel draws 12.1 uA at tt.

Ladder and virtual-ground amplifier
-----------------------------------

False INL from default tolerances
   With the default reltol of 1e-3, a DC sweep of the ladder alone showed about 0.04 LSB of INL at
   the major carries on a perfect ladder. Tight tolerances removed it.

vgamp offset 1.17 mV
   The folding sinks and the top mirror ran in moderate inversion with a gm close to the pair's. Long
   strong-inversion stacks (W/L 1/400 and 1/200) and a larger pair brought the sigma to 0.42 mV.

Folded nodes without headroom
   A diode-stacked cascode bias put the folded nodes near 1.35 V, with no room under the top mirror at
   3.0 V and the ss corner. The cascode gates are now driven from the NMOS bias node, with wide
   cascodes in weak inversion.

vgamp phase margin of 47 degrees with the tester load
   The top mirror's gate area put a pole-zero doublet near 12 kHz. A six-unit nulling resistor in
   series with the Miller capacitor brought the worst case to 53 degrees.

Supply ripple through the output device's gate
   The Miller capacitor from the output to the output PMOS's gate tied that gate to the output, so
   the output followed VDDA once the loop gain fell. The capacitor now feeds the folded node, whose
   cascode carries its current up to the gate, and the gate stays on its PMOS mirror, which follows
   VDDA. The nulling resistor went with it; loop_tia reads 85.2, 88.1 and 81.3 degrees at tt, slow and
   fast with the tester load.

Bridge drivers
--------------

Slew windup
   While drv N sank its limit current, the low-transconductance first stage drove the PMOS gate node
   to VDDA and took about 0.3 ms to return, which gave 0.38 V of differential overshoot and 3.0 ms of
   settling into 10 nF. A replica-biased PMOS clamp on that node cut settling to about 2 ms with
   50 mV of overshoot.

Offset from the load mirror
   With the first stage at 0.35 uS, a 9% mirror mismatch gave up to 11 mV of input offset. 4 Mohm of
   source degeneration under each side brought the sigma to 2 mV to 3.5 mV. This is still large and
   is listed as an open point.

Offset from the clamp's leakage
   The idle clamp leaked 0.32 nA and added 0.7 mV of systematic offset. A replica twice as wide
   halved it.

Gain-network unit too short
   A 0.6 Mohm unit left Ri_n parallel Rs_n at 0.73 Mohm at the low-resistance corner. The unit is now
   1 Mohm (l = 1000 um).

Overshoot after a full-scale step into 10 nF
   A write from code FF to 00 into 10 nF took the differential output 0.107 V past its settled
   value (to -0.620 V) at tt and 0.123 V (to -0.629 V) at the fast corner. While drv P sinks its
   limit the piezo current is about 20 uA, and drv N sources it with drive_p about 0.19 V below its
   idle level. When drv P lets go, drv N needs about 0.3 ms to move drive_p back and OUTN runs on
   by about 0.1 V. Four times the output PMOS width (with one sense device four units wide) and a
   30 pF Miller capacitor brought the overshoot to 0.045 V at tt, 0.063 V at fast and 0.016 V at
   slow. Raising Gm1 or lowering Cc made it worse, and halving the sink limit only took 17% off it.
   The wide sense device carries a little more than a seventh of the 28 output units, so each
   driver now idles near 2 uA, and the supply current at tt rose from 9.10 uA to 11.73 uA
   together with the hold. The outputs that a 10 us VDDA ramp lifts with the logic supply absent
   now discharge through a larger Miller capacitor and more drain junction, which raised the
   sequencing current at fast from 50 nA to 84 nA.

Supply ripple across the piezo from unequal loops
   The drivers with the gain network, ideal references and bias currents, and 1 V of AC on VDDA
   passed -10.4 dB to OUTP - OUTN at 1 kHz (tt, code 80, 10 nF), and each output followed VDDA
   within 3 dB from about 1 kHz up. Above a few hundred hertz the Miller capacitor ties each output
   to its PMOS gate, which holds its gate-source voltage, so both outputs ride the supply, and only
   the part that the loops remove differs. drv N, with a feedback factor of 1/4.5 against drv P's
   1/2.5, removed less. drv N's Miller capacitor is now 27/50 of drv P's (16 pF), so both loops
   cross at the same frequency and the outputs move alike. Over tt, slow and fast, 1 nF and 10 nF,
   and VDAC at code 00 and code FF, the drivers then pass -36.4 dB at worst. The optimum is narrow:
   26.5 and 27.8 gave -31.7 dB and -31.8 dB, and 30 gave -25 dB, so the two capacitors are drawn as
   the same six units at two lengths. drv N now slews at about 6 V/ms, and at the fast corner the
   loop_driver phase margin reads 79.5 degrees into 10 nF (80.2 before), the codestep overshoot into
   10 nF 0.049 V (0.063 V before), and the wake-up at code FF into 10 nF at the slow corner settles
   in 4.39 ms (5.37 ms before).

Level shifters
--------------

Supply current with the logic supply absent
   With VDD_LOGIC at 0 V, each shifter's low latch node floated to about 0.55 V, because only leakage
   held it, and the output buffer on that node drew about 33 nA. The twelve shifters drew 490 nA
   against the 200 nA power-down limit. A weak cross-coupled NMOS pair now holds the low node at
   ground, and the sequencing testbench reads 36 nA at the typical corner.

Output stage ringing after an ATEST selection
   In the register interface's ATEST sequence (selections 0.5 ms apart at code FF, the 100 pF load
   kept between them) ATEST read VDAC 1.3 mV off at ss, 4.5 V, -40 C. Each selection kicks VDAC by
   about 25 mV for a microsecond as the follower's input gate shares its charge with it. Through xcc
   into the folded node and xmc2, the output stage forms a loop of its own with two integrators
   (stage1 and VDAC), and with VDAC unloaded its impedance peaked near 4 MHz with a Q of 6.2 at tt,
   29 at slow, 3.6 at fast and 43 at ss, 4.5 V, -40 C. loop_tia's probe at IOUT does not see that
   loop. The trapezoidal rule with a 5 us step carries the ringing on for hundreds of microseconds,
   so the reading 200 us after a selection ranged from 0.30 mV to 28 mV with the sequence's timing,
   against 0.14 mV with Gear and a 0.5 us step. A resistor of 100 kohm to 300 kohm in series with
   xcc left a peak of 220 kohm to 320 kohm; a capacitor of up to 20 pF from VDAC to VSSA only moved
   the peak down to 0.55 MHz; an RC from stage1 to VDDA raised VDAC's impedance at 1 kHz eleven to
   ninety times. A 50 fF capacitor from VDAC to stage1 brings the Q to 0.46 to 0.59 over tt, ss
   and ff at 3.0 V and 4.5 V and -40 C and 85 C (0.50 at ss, 4.5 V, -40 C), with loop_tia at 80.8 to
   88.2 degrees there and psrr at 34.6 dB to 35.2 dB at tt, slow and fast. The register interface's
   sequence then reads within 0.29 mV at all twelve of those crossings.

ATEST mux
---------

Follower too slow at the slow corner
   At ss, -40 C the precharge follower brought ATEST only to 0.97 V of VBG's 1.20 V in 100 us, the
   gate then pulled VBG down by 0.2 V and ATEST read 15 mV high 200 us after selection. The tail
   was a W = 10 um device under a W = 1 um diode, which mirrored 2.9 times instead of 10 times,
   because the narrow diode has another threshold. The tail is now 40 copies of the diode's own
   unit, about 3.5 uA at the slow corner, and the error is 0.09 mV.

Bridge clamp
------------

Pull-down longer than the model allows
   A single 50 um device in the pull-down failed with "could not find a valid modelname", because the
   5 V models stop at L = 20 um. The pull-down is a stack of three 20 um devices.

Channel testbenches
-------------------

Whole-channel operating point
   A DC sweep of the whole channel over the 256 codes failed to converge at each point and fell back
   to transient operating points, one of which read +33 mV at code 00. The transfer testbench now
   counts the code up in a transient, 0.6 ms a code, and reads each code at 95% of its step. Reading
   at 50% gave 0.14 LSB of false INL at the typical corner, and 80% agreed with 95% within
   0.003 LSB.

False step at a 100 us time step
   To shorten the transfer testbench, its maximum time step was raised from 20 us to 100 us. At the
   slow corner without mismatch the figures moved by 0.001 LSB and 0.002%, but at the fast corner
   mismatch sample 1 showed a 40 mV dip and a ring after the step into code 75, read as 0.48 LSB of
   INL and 0.41 LSB of DNL. The same sample reads 0.14 LSB and 0.07 LSB at 20 us and at 50 us, so the
   step is numerical. The cap is now 50 us.

Transfer read before the bridge settled
   With the wider driver output stage and its 30 pF Miller capacitor, a one-code step into 10 nF
   settles with a time constant near 0.28 ms. At 0.6 ms a code every code after 00 was read 1.3 mV
   short of its level, while code 00 had settled since the enable edge, so the slow corner read
   0.154 LSB of INL and 0.134 LSB of DNL at code 01 without mismatch. At 1.2 ms a code it reads
   0.034 LSB and 0.044 LSB, and the gain error moves from -0.204% to -0.142%.

Transfer run time
   The 30 transfer runs are the longest part of the sign-off. Three ways to shorten them were tried
   at the slow corner without mismatch. A shorter step per code saves little, because about 30 of the
   45 time points a code fall next to the 10 ns code edges. A 100 us cap on the time step gave a false
   step (above). Edges of 2 us and 20 us on the code bits, to cut the points at each edge, gave
   1.8 LSB and 2.8 LSB of INL, whose cause was not traced, and were dropped. The 1 nF load read 0.164 LSB against 0.145 LSB at
   10 nF at 0.6 ms a code. The KLU solver gives about a fifth and is kept. With 1.2 ms a code a run
   still takes 4 to 7 minutes, and in the sign-off run of commit 26b45b0 the 30 runs took 212 of
   295 core-minutes. CI's aim of 200 core-minutes is not met, and the item stays open.

   A second set of attempts was made on a 40-code copy of the transfer testbench at tt, against the
   same copy with the deck's own settings (2762 accepted time points, 12,501 Newton iterations, 21.7 s
   of analysis with the machine otherwise idle). About 210 of the 280 iterations a code fall in the
   first 100 ns after each code edge, while the level shifters and ladder switches move, and the
   settled tail costs about two iterations a point.

   * Gear integration took 16,905 iterations and 30 s. With a 300 us cap it cut the points by a
     quarter but not the time, and read 0.067 LSB of INL against 0.029 LSB.
   * trtol = 20 cut the iterations to 10,750 but moved the settled level of code 00 by 0.75 mV in a
     mismatch sample, so it was dropped. Loosening abstol and vntol, device bypass and a damped
     trapezoidal rule (xmu = 0.4) each changed the count by 5% or less.
   * Merging the parallel units of each device into one wide device cut the transistors from 435 to
     352, but the wider devices took 18,225 iterations, and the mismatch draws changed.
   * A DC sweep of the code, started from a transient operating point, fell back to gmin stepping
     and a transient operating point at every code, because each code edge flips a level-shifter
     latch, and the sweep had not passed code 31 after 10 minutes.

   The same 40-code deck took 21.7 s of analysis at the start of these attempts and 51.5 s an hour
   later, with the machine idle both times and the same when eight copies ran at once. The machine's
   own speed therefore moves each run's minutes by a factor of about 2.4, and CI's core-minutes
   follow it.

   The clean-clone run of commit 963fddd, with the model, the register interface, the flow and four
   faults added, took 31.7 minutes on 8 cores and 234 core-minutes, 125 of them in the 30 transfer
   runs (4.2 minutes each). A damped trapezoidal rule with a 100 us cap, run beside the unchanged
   transfer at fast on four mismatch samples, saved 5% and moved INL by up to 0.01 LSB, so the
   transfer was left as it is. The other testbenches were trimmed instead, each checked at every
   corner against that run's figures. The loop testbenches take their point from a 6 ms transient
   instead of 10 ms, and compare it with an 8 ms settled transient instead of 12 ms (59.5 to
   39.2 core-minutes, every margin the same). The wake-up run ends at 12 ms instead of 20 ms, the
   code steps come at 6 ms and 10 ms instead of 12 ms and 16 ms, the ATEST run caps its step at
   5 us instead of 2 us and the start-up run at 10 us instead of 5 us. Start-up times then read up
   to 10 us earlier and the lowest output through the dip up to 3 mV lower. Every figure of the
   other trimmed testbenches moved by less than 0.002 mV or not at all.

Start-up windows
   The first start-up measure judged each event up to the next event, so the power-down interval and
   the start of the dip were counted as a failure to settle. Each event is now judged up to the next
   disturbance (pd rising, VDDA leaving 99.9% of its level). At the fast corner VBG follows a fast
   VDDA edge within 0.1 us, so a cut at 99% still caught the dip's own first samples.

Loop testbenches around a false operating point
   The loop testbenches held PD low from the start and began with a plain operating point. At ff,
   -40 C the DC solve failed its gmin and source stepping and fell back to a 10 us transient, and
   the bandgap loop with the tester load selected was then read at a loop gain of 109 dB and
   101.6 degrees, against 62.5 dB and 114.5 degrees around the true point. Each loop testbench now
   runs a settled transient from a PD release, takes the AC runs' point from a transient with
   PD low from the start (ngspice's optran, now 6 ms), prints VBG, VCM, VDAC, OUTP and OUTN at that point, and
   gives no figure when a reference is more than 1% or the bridge more than 0.5 LSB from the
   settled transient. The bandgap drift sweep has the same check at both ends of its range.

Loaded loop point lost its transient start
   At fs, 3.0 V, 85 C the bandgap loop with the tester load read VBG = 0.010 V at its operating
   point, and the post script refused the figure. ngspice's ``reset`` after selecting the load had
   returned the transient start to its 10 us default. ``loop_cases.spice`` now sets it again after
   the reset, and the same case reads VBG = 1.1983 V and 131.8 degrees.

Start-up testbench past its time-out
   At fs, 3.0 V, 85 C with 1 nF the start-up testbench had not finished after 10 minutes, and the
   other loads took nearly as long. Through power-down the trapezoidal rule rang from one time step to
   the next (the VDDA current alternated between +2.2 uA and -2.2 uA), which also left start-up
   branch readings of 0.4 nA to 3.6 nA in the power-down testbench at some crossed corners. Both
   testbenches now integrate with Gear. The start-up case then finishes in 3.5 minutes on a loaded
   machine and reads 0.228 ms, as the 10 nF case did with the trapezoidal rule.

CI time of 319 core-minutes
   The clean-clone ``.ci/run`` of commit 7d56031, the first with the hold's supply and regulation
   checks, the supply events, the wake-up at codes 40 and 80 and the model's 1 nF wake-up, took
   44.3 minutes on 8 cores and 319 core-minutes, against 30 minutes and 200. The 30 transfer runs
   took 5.3 minutes each against 3.3 in the run of commit c07be60. Run side by side afterwards, a
   transfer sample at tt took 4.8 core-minutes on this circuit and 4.2 on the circuit of commit
   bb57de1, so the hold adds about 14% to every channel transient and the machine's speed most of
   the rest. The supply events were cut from six runs a corner to four, and the dip runs end at
   15 ms instead of 19.1 ms, before that run. CI time stays open in signoff/pending.

CI time with supply rejection and more wake-up cases
   The CI run on record for commit 0b15150 (supply steps, wake-ups at codes 20 and 40 into 1 nF, the
   model's dynamics testbench) took 57.5 minutes and failed with exit status 2; the part of its
   output on record does not name the failed check. Its testbench runs added up to 407 minutes, 190
   of them in the 30 transfer runs (6.3 minutes each). Run side by side, three at a time, a transfer
   sample at tt took 6.9, 7.0 and 7.4 minutes on the circuits of commits 7b39f69 and 0b15150 and
   on the circuit with the supply rejection, so the circuits add about 7% and the machine's speed
   the rest, against 3.2 minutes a run in the clean-clone timing of commit 7b39f69. Two cuts were
   tried on the transfer again. A 1 nF piezo with 0.4 ms a code saved 11% of the CPU time and read
   0.112 LSB of INL against 0.037 LSB, because the codes were read before they settled. A DC sweep
   with every node shunted by 1e15 ohm still fell back to a transient operating point at each code,
   as before. Both were dropped. The psrr testbench was folded from one run per code and corner
   (six runs, each with its own 8 ms settling transient) into one run per corner, whose transient
   from the enable edge both checks the sweeps' points and carries the ripple (17.8 core-minutes for
   the three). The clean-clone run of commit f409fcf, with nothing else running, took 60 minutes and
   433 core-minutes, 196 of them in the transfer runs (6.5 minutes each). CI time stays open in
   signoff/pending.

Ladder layout
-------------

Metal 3 under its minimum area on VDAC
   VDAC has only one end in the array, at the outer strip of Rf, so its track was a 0.5 um stub of
   0.2 um², under the 0.24 um² of met3.6. KLayout's deck and Magic's full rules both flagged it. Every
   track now runs 0.6 um past its outermost stub.

IOUT wiring above its estimate
   The first cut ran the IOUT track out to the cell's edge for its pin and brought each switch down to
   metal 4 from mid height, next to its leg's stub. IOUT then carried 73 fF to 87 fF of wiring
   against the 60 fF that the channel had assumed, about 40 fF of it to the legs. The pins now sit at
   the track ends, the switch stubs leave near the bottom of the device, and IOUT is the track nearest
   the switches, which gives 59 fF.

Bridge hold
-----------

Reverse field at wake-up
   After the enable edge VCM settled in about 0.2 ms and VDAC in about 0.7 ms. While VDAC lagged
   VCM, drv N drove OUTN up to 2.4 V with OUTP near 0 V, and the differential output reached
   -2.32 V into 1 nF (ff, 4.5 V, -40 C) and -1.05 V into 10 nF (tt, 4.5 V, 60 C), against -0.50 V
   at code 00. The drivers and the clamp now take their enable from ``bridge_hold``, which holds
   the bridge while the channel is powered down, the bandgap start-up is armed, VCM is less than
   about 20 mV above VBG or VDAC is more than about 15 mV below VCM. The same two cases now read
   -0.1 mV and 0.0 mV.

Start-up latch does not arm on a supply ramp or dip
   The bandgap's start-up latch arms only in power-down. On a VDDA ramp and through the startup
   testbench's dip to 1.0 V its sense node follows VDDA through the sense device, so kick stays
   low and the core restarts by itself. A hold on the armed latch alone would therefore miss the
   dip. The level comparators carry it, and their flags sit on capacitors to VDDA, so every
   supply step sets them out of range until the comparators clear them.

Hold fired on code steps
   The first hold cut the bridge for about 11 us on the write from code 00 to FF at tt, 10 nF,
   because vgamp first kicks VDAC about 0.35 V below VCM for about 10 us, and the clamp pulled
   the differential output from -0.51 V to -0.03 V. A write also pulls VCM below VBG for about
   5 us. Each flag now charges 8 pF from its 110 nA load, so it asserts after about 60 us and
   clears at once.

Release point too close to code 00
   With 16 um2 pair units and 32 um2 loads, the VDAC comparator released between 2.3 mV and
   9.7 mV below VCM over eight mismatch samples at the slow corner. At code 00 VDAC equals VCM,
   so a sample with its release point above VCM would never release. Pair units of 32 um2, loads
   of 128 um2 and a 4:3 ratio put the release point between 8.3 mV and 19.1 mV below VCM over
   eight samples at each of tt, slow and fast.

Release below the supply's operating minimum
   With PD low during a VDDA ramp from 0 V, the hold let go as soon as the bandgap had started and
   VCM stood above VBG, at about 2.3 V to 2.6 V, and the drivers then followed the rising supply.
   On the supply_events testbench at the fast corner (code 00, 10 nF, 10 us ramp) the differential
   output reached -0.600 V. The hold now also needs VDDA above 2.8 V rising and 2.7 V falling,
   read from a divider of 28 resistor units against VBG. The same case then read -0.506 V, code 00
   itself, and with the clamp opening after the drivers (below) it reads -0.574 V, 0.068 V past
   code 00 as the short opens.

Release with vgamp still railed after a brown-out
   After 5 ms at 1.8 V the same case released while vgamp was still at its rail, and the
   differential output at code 00 reached +1.595 V. The VDAC comparator checked only for VDAC
   below VCM. It is replaced by two comparators that hold the bridge whenever IOUT is more than
   about 10 mV above or below VCM, so the bridge is released only while vgamp regulates and VDAC
   stands at the programmed code. The same case now peaks at +0.25 mV.

Supply check blind to a fast fall
   The first supply check compared the divider tap with VBG directly and never fired in a 10 us
   fall from 3.6 V to 1.5 V at tt, because VBG fell with the supply (to 0.68 V with VDDA at
   2.97 V). The hold then came from the missing bias once VDDA had reached 1.5 V, and OUTP stood
   0.42 V above VDDA. The tap is now compared with VBG through 8 Mohm and 8 pF. That check still
   fired 2 us late, with VDDA at 2.2 V, because the bandgap's bias currents stopped within about a
   microsecond of the fall and the hold's own bias went with them. An 8 pF capacitor from bias_p to
   VDDA keeps the bias for about 10 us, the supply comparator has a 220 nA tail and small devices,
   and capacitors copy the divider's ratio for fast steps. The hold now follows the tap's crossing
   within 0.5 us, with VDDA at 2.7 V.

Outputs beyond the rails in a supply dip
   In a 50 us dip to 1.5 V with 10 us edges, OUTP stayed 0.40 V (tt), 0.30 V (fast, 1 nF) and
   0.45 V (slow) above the falling VDDA, and OUTN went to -0.30 V (tt) and -0.26 V in a brown-out
   at the fast corner. The late hold left the piezo charged, and the drivers' 30 pF Miller
   capacitors, held to VDDA, dragged both outputs down with the supply. Besides the prompt supply
   check, the clamp's short is now 160 um devices (about 60 ohm, against 300 ohm), and a new cell,
   bridge_floor, floors each output with a follower from VDDA, biased only while the bridge is held
   and enabled. Over the six cases then in the supply_events testbench at tt, slow and fast the
   outputs stayed between -0.087 V and VDDA,
   and over the 96 cases of the supply_matrix target between -0.089 V and VDDA + 0.011 V.

Overshoot at mid codes after a wake-up or a brown-out
   Released together, both drivers first sink their class-AB limit while their first stages slew
   down from VDDA, so the pair falls by about 0.8 V, and drv P, with its feedback factor of 1/2.5
   against drv N's 1/4.5, climbs back ahead of drv N. Into 10 nF at tt the differential output
   went past its settled value by 0.185 V at code 40 and 0.09 V at code 80, and after a brown-out
   at code 80 by 0.088 V. A first fix tied the held pair to VCM through 1 Mohm a side, so that the
   drivers would start at the common mode they hold. It left both figures within a few millivolts,
   because the pair falls at release all the same. The clamp now opens about 1 ms after the
   drivers, on a timer of five series bias units into 16 pF. With the pair still shorted, it rises
   to the stronger driver's level while the other driver waits at its class-AB limit, and the piezo
   then moves in one direction only. Code 40 reads 0.059 V at tt (0.048 V slow, 0.065 V fast) and
   code 80 reads 0 V. The tie to VCM stays, because it also sets the held pair's level through a
   supply event.

Hold fired on code steps through the regulation check
   With the regulation flag on the old 60 us filter, the codestep testbench's write from FF to 00
   held the bridge about 100 us after the write at tt and slow, the clamp shorted the piezo, and at
   the slow corner the step back to FF had not settled 4 ms later. A full-scale write moves the
   ladder's current at once, and IOUT then stands up to 0.6 V away from VCM until vgamp has slewed
   VDAC, about 150 us at the slow corner. The flag's load is now four bias units in series (about
   27 nA), so it asserts after about 300 us, and a supply fall still sets it through the supply
   flag. The codestep figures are back at their earlier values (codestep_overshoot 0.063 V and
   codestep_reverse -0.569 V at the fast corner, 10 nF).

Overshoot at code 40 into 1 nF
   The supply_matrix target runs codes 40 and FF besides the testbench's cases. At code 40 into
   1 nF the differential output passes its settled value by 0.089 V to 0.090 V at tt and 0.102 V to
   0.103 V at the fast corner after the wake-up that ends each supply event, against 0.10 V. While
   the short is closed, drv P sources drv N's class-AB limit of about 15 uA through it, and when the
   short opens that current charges 1 nF until drv P's first stage has turned its output down. Two
   attempts are recorded above (the tie to VCM and the clamp timer), and a third, a short that opens
   gradually, below. A lower class-AB limit while the short is closed was not tried then, and is the
   fix (below). Into 10 nF, which the wakeup rows judge, code 40 read 0.065 V at worst.

Second hold after a brown-out at the slow corner
   At the slow corner, code FF, 10 nF, 10 us ramp, the bandgap's start-up fires a pulse of about
   1 us on its kick output 3.2 ms after VDDA returns from 5 ms at 1.8 V, and VBG steps up by 90 mV.
   The hold follows kick without a filter, as before, but the pulse now also clears the clamp
   timer, so the short closes for another 1.5 ms and the output settles a second time. It does not
   settle within the 7 ms that the testbench runs after the event, so that matrix case gives no
   recovery figure. The differential output stays inside its span and both outputs inside the rails.
   The pulse comes from the bandgap's start-up, which was not changed here. Clearing the timer
   through 0.6 Mohm, with a NAND of the timer and the release closing the clamp at once, let that
   case recover in 4.1 ms, but at the slow corner in case 3 (code 80, 10 nF, 1 ms ramp) the bridge
   was held again 0.5 ms after its first release and had not settled 0.5 LSB before the brown-out,
   so that change was withdrawn. The start-up pulse is filtered instead (below).

Overshoot at code 40 into 1 nF, gradual opening
   A ramp on the gates of both 160 um devices (27 nA into 4 pF on hold_clamp and hold_clamp_b, about
   8 mV/us) left the overshoot at 0.103 V, against 0.106 V without it, in a 4 ms wake-up run at the
   fast corner (4.5 V, code 40, 1 nF). The short keeps its 17 uA until the differential output nears
   its settled value, and those devices pass from 1 kohm to 60 kohm within about 60 us near their
   threshold, which is too fast for drv P's first stage. The short now opens at once into a soft
   switch of W 1 um and L 1 um (about 5 kohm fully on), and the hold lowers that switch's gate,
   hold_clamp, by 2 mV/us to 3 mV/us from 27 nA into 12 pF. The differential output then builds up
   over a few hundred microseconds while the drivers' loops take the current over. The NMOS short
   takes its gate from an inverter on hold_clamp_b. A soft switch of W 2 um and L 0.5 um with 6 pF
   (about 6 mV/us) gave 0.092 V through a supply event. Code 40 into 1 nF at the fast corner now
   passes its settled value by 0.048 V to 0.049 V after both ramps and both events, and by 0.051 V
   at wake-up (0.049 V at tt). Into 10 nF code 40 now reads 0.049 V at worst (0.065 V before) and
   code 80 0.009 V (fast), and the wake-up settled within 6.0 ms (slow, 10 nF, 4.5 V) rather than
   5.4 ms, because the soft switch opens about 0.7 ms after the short. At code 00 the soft switch is
   near its threshold when the drivers take over at -0.5 V, so the brown-out at code 00 into 10 nF
   at the fast corner passed code 00 by 0.086 V (0.068 V before) and reached -0.592 V (-0.574 V
   before), against -0.60 V. A ramp twice as slow (24 pF) brought that case to 0.080 V only. The
   supply_matrix target, run afterwards, found code 00 into 1 nF after a 1 ms ramp and a brown-out
   at tt at -0.678 V, 0.172 V beyond its span, where the circuit without the soft switch reads
   -0.511 V. OUTN climbed 0.13 V within 30 us about 1 ms after the supply returned, as the short
   opened into the soft switch. The soft switch and the ramp were withdrawn, and code 40 into 1 nF
   at the fast corner is again 0.102 V beyond its span (after a 10 us ramp and a brown-out). This is
   the third attempt at that case, which stays open in signoff/pending.

Second hold after a brown-out, filtered start-up pulse
   The start-up flag now reaches xm23 through an inverter, 4 Mohm with 4 pF and a second inverter,
   so a pulse shorter than about 10 us neither holds the bridge nor clears the clamp timer. The
   inverter in front keeps the bandgap's start-up latch at the load of a single gate. The matrix
   case (slow, code FF, 10 nF, 10 us ramp, brown-out) now recovers in 4.2 ms, and case 3 and case 2
   at the slow corner recover in 3.4 ms and 2.2 ms. In the fast-corner run at code 40 into 1 nF,
   armed no longer rose early in the brown-out's fall once the clamp was changed, and the hold came
   from the supply check at VDDA 2.65 V rather than from armed at 2.88 V, so the outputs reached
   -0.037 V instead of 0 V. That lower floor came with the soft switch, which was later withdrawn.
   With the filter alone, the matrix case recovers in 4.22 ms, and code 80 into 10 nF after a 1 ms
   ramp and a brown-out at the slow corner, which the earlier timer change had held a second time,
   recovers in 3.56 ms.


Overshoot at code 40 into 1 nF, reduced sink limit
   The same case at ss, 85 C read 0.142 V past its settled value at wake-up, and code 20 into 1 nF
   at the fast corner 0.087 V. The wake-up testbench's circuit, run at the fast corner with 4.5 V
   and printing both drivers' gates, showed drv N's NMOS at its limit and drv P's NMOS off until the
   short opened, and drv P's NMOS gate rising only 27 us later, by which time OUTP had risen 0.117 V
   above the level that the shorted pair held. The drivers now take a control input, full, from
   hold_clamp_b, and while the short is closed their class-AB reference sink keeps half a unit of
   its three, so the sink limit and the current in the short are a sixth. With a third (one unit)
   code 40 read 0.027 V at the fast corner and 0.061 V at ss, 85 C. With a sixth it reads under
   1 mV at tt, slow, fast and ss, 85 C, code 20 the same, and code 40 into 10 nF 0.018 V at
   ss, 85 C. The full limit returns a few microseconds before the short opens, because hold_clamp_b
   comes one inverter ahead of hold_clamp, and in that time the sinking driver pulls the shorted
   pair towards its own level, so the other output then approaches its level from the inside of
   the span. The wake-up time into 10 nF at the slow corner is unchanged (5.37 ms).

Flags set by a rising supply step
   The supply_events testbench's step case (case 5) steps VDDA by 0.5 V in 10 us inside its
   operating range and then across the whole range in 100 us. At the fast corner the step from
   3.0 V back to 4.5 V held the bridge at VDDA 4.42 V, because the regulation and VCM flags sat
   on 8 pF capacitors to VDDA, which lifted them with the supply faster than their comparators
   could pull them down. The capacitors now sit on VSSA, and the supply flag still presets both
   flags whenever VDDA falls below 2.7 V. A divider whose capacitors match the resistors' ratio
   (five units above and five below, 0.445 with the strings' own capacitance) was tried for the
   supply check as well, so that a fast fall inside the range would not trip it early. It let a
   50 us dip at code FF into 1 nF take OUTN to -0.167 V at the fast corner (-0.083 V with six units
   above and four below) and was not kept. The 0.5 V steps did not hold the bridge with either
   divider.

Channel model
-------------

Model's code 00 read before it settled
   The model testbench first counted the code up at 2 ms a code straight after its wake-up at code
   FF, so code 00 followed a full-scale step of 2.5 V, about 1.25 ms of slewing at 2 V/ms and then
   linear settling from about 0.5 V. Code 00 was read 8.2 mV short of its level, which showed as
   0.88 LSB of INL and DNL and as 8.2 mV of disagreement with the transistors at the typical corner.
   The first code now gets 10 ms, and the same corner reads 0.014 LSB, 0.027 LSB and 0.56 mV.

Model too slow in Icarus
   The first model called automatic functions on every 1 us step (each lag's exponential, an output
   limit and the ladder's sum over its bits), and the testbench's 784 ms of model time took 32 s in
   Icarus. The lag shares are now computed once after the parameters are read, the ladder's sum only
   when the code changes, and the limits are written in line. The same run takes 7 s to 8 s.

Register interface
------------------

False STOP with a short data setup
   On a copy of the logic testbench whose 400 kHz master released SDA only 100 ns ahead of SCL,
   every frame failed with both the design and a variant that read data bits from SDA at SCL's
   latency. START and STOP are read from SDA one system clock later than SCL, to ride through a
   master with no data hold, so an SDA rise that reaches the target less than one clock before SCL
   is seen with SCL already high and is read as a STOP. A 4 MHz clock (262 ns at 5% slow) cannot
   serve both 100 ns of setup and no hold. The design is unchanged, and the datasheet asks for
   300 ns of data setup at 400 kHz.

Register interface flow
-----------------------

Edge pins against the power grid
   A 154-cell trial netlist with the interface's ports was routed on an 85 um die with the flow's
   default core margin of 1.4 um. The detailed router kept two met3 spacing violations between VDD
   and the edge pins (rst_n and tsel[1]) through 15 iterations and took 255 s on two threads,
   because the grid's via stacks at the core's edge sat next to the pins. A core margin of 4 um
   keeps them apart, and the same netlist routed clean after four iterations in 27 s. The
   interface itself (303 cells, 110 um die) routes clean in four iterations with either margin.

Model
-----

Model's wake-up taken at one load from a one-code step
   The model's wake-up (enable edge to within 0.5 LSB of code FF) was off from the transistors' by
   -8.9% (tt), +14.0% (slow) and -6.5% (fast) into 10 nF and by +48% into 1 nF, and no row compared
   them. Every settling parameter came from a drivers' run into 10 nF, and the time constant from a
   one-code step, which misses the drivers' slow tail after a large step. The piezo's capacitance is
   now a model parameter, and the slew and time constant are measured at 1 nF and 10 nF. Rows
   model_wakeup_1n and model_wakeup_10n hold the model within 10% of the transistors.

Drivers' wake-up with settled references
   The first drivers' run for the wake-up held VCM, VREFL and VDAC at their settled levels and
   released the hold 0.95 ms after the bias came up. At the fast corner it settled 0.87 ms after the
   release into 1 nF, while the channel took 1.22 ms. The hold releases before VDAC reaches its
   level, and VDAC then overshoots code FF's level by about 40 mV, which the drivers follow into 1 nF
   and recover from slowly. Releasing the hold only 0.24 ms after the bias came up changed nothing
   (0.87 ms). The drivers' run now replays the references' waveforms from the references run and
   releases the hold where the real hold cell did, and it settles 1.15 ms after the release into
   1 nF and 1.82 ms into 10 nF (1.22 ms and 1.84 ms in the channel).

Transistors' wake-up read with a 50 us time step
   The first version of the testbench took the transistors' wake-up into 10 nF from the 16-code
   channel run, whose time step was capped at 50 us as in the transfer testbench. The wake-up's last
   overshoot came out smaller, and at the slow corner its end came 0.12 ms early (2.113 ms against
   2.234 ms with a 10 us cap and 2.240 ms with 5 us). The model then read 6.5% late against the
   transistors. Both transistor runs of the testbench now cap the step at 10 us, as the wakeup
   testbench does, and the model reads 0.7% late there. Into 1 nF the cap moved the figure by
   0.001 ms, and the drivers' own runs moved by less than 0.01 ms from 10 us to 5 us.

Drivers' run released with the clamp
   Once the hold opened the clamp about 1 ms after the drivers and tied the held pair to VCM, the
   drivers' run, which released the drivers and the clamp together from one source at the hold's
   release time, no longer settled by its code step, and the model testbench stopped at tt. The
   drivers' run now contains the real bridge_hold, bridge_clamp and bridge_floor, fed from the
   references run's VCM, VREFL, VDAC and IOUT, and the model's wake-up delay runs from the enable
   edge to the clamp's release (1.84 ms at tt, against 0.45 ms to the old release). The runs were
   lengthened by 2 ms to hold the later wake-up. The model then reads within 0.7% of the
   transistors at both loads at tt, slow and fast.

Model's wake-up fitted to code FF only
   At tt the model's wake-up read +51% at code 00 and +25% at code 40 into 1 nF and +15% into
   10 nF, and it never overshot where the transistors passed their settled value by 50 mV to 90 mV.
   One first-order lag and slew fitted to code FF cannot show the short's current dumped into the
   piezo when the clamp opens, nor the code-dependent decay after it. The model now starts the
   bridge at a dump rate and lets its rate lag a slew-limited demand, with dump, lag and time
   constant fitted at codes 00, 40 and FF into 1 nF and 10 nF to the drivers' block runs. On the
   drivers before the reduced sink limit it read 90.07 mV against 90.11 mV at code 40 into 1 nF.

Whole enable delay after a supply dip
   The model treated VDDA below 2.7 V as power-down: it reset its references and enable timer and
   released a whole enable-to-clamp delay (1.84 ms) after VDDA returned. Its estimated 20 us clamp
   also left 73.5 mV across the piezo, and the recovery read 17.7% late. The hold only holds the
   bridge, its supply check releases within tens of microseconds, and the clamp opens 1.28 ms
   later. The model now holds on a 2.8 V rising and 2.7 V falling supply check, shorts the piezo
   through the measured 101 ohm, and releases 31 us after VDDA is back (tt). It reads within 0.7%
   at tt and 1.0% at slow.

One release delay for every code
   With one release delay from the code FF references run, the model woke 3.5% late at codes 00
   and 40 at tt. vgamp first slews VDAC to the code's level, so the drivers are released at
   0.477 ms (00), 0.500 ms (40) and 0.566 ms (FF). The release is now read at each anchor code and
   interpolated, and those cases read within 0.5%.

Wake-ups in turn after a short power-down
   A transient that woke the channel at each code in turn after 2 ms of power-down released the
   drivers 0.12 ms earlier than a cold start (0.380 ms against 0.499 ms at code 40, tt). vgamp's
   tail node floats at about 0.82 V through power-down, where the operating point puts it at
   1.20 V. Every case now wakes from its own operating point in a run of its own, which also costs
   less than the one long transient. The model does not carry the earlier release after a short
   power-down.

Response counted from the clamped level
   The fit first counted the drivers' response from their clamped level (-6 mV at code 00 into
   1 nF on the earlier drivers), while the model's bridge starts from 0 V. With an overshoot of
   4.7 mV, just inside the 4.9 mV settling band, the model's wake-up read 7.5% short (1.98 ms
   against 2.14 ms). The response is now counted from 0 V as in the model, and the case reads
   0.03%.

Fit stalled at zero overshoot
   At the slow corner the fit of code FF into 10 nF reached 1.59 ms and 0 mV against 1.591 ms and
   19.9 mV, and the testbench stopped. A simplex search on settling, overshoot and waveform together
   stalls where the overshoot is zero and flat. The fit now finds, at each lag of a grid, the time
   constant that matches the overshoot (which falls monotonically with it), then bisects the lag
   where the settling crosses its own, and polishes the best.

Register interface timing and idle current
------------------------------------------

A spike on SCL or SDA writes a wrong CODE
   The logic testbench's timing suite wrote CODE 34 and CB with one 50 ns spike on SCL in its low
   phase or on SDA in its high phase, at 5%, 35%, 65% and 95% of the phase. The previous logic, which
   took every synchronized sample as it came, failed spike writes at each of the twelve clock
   settings (3.6, 4.0 and 4.4 MHz, four phases each), for example CODE 34 written as 3A or CB and CB
   as 34, or the data byte left without an acknowledge. SCL and SDA now pass a vote of three samples
   after their two synchronizer stages. A spike of up to 50 ns is sampled at most once and never
   wins the vote, and the same suite passes at every setting.

False START and STOP in Fast-mode
   With 100 ns of data setup, no data hold and 300 ns rises at 400 kHz, the previous logic, which read
   SDA one synchronizer stage later than SCL, lost acknowledges and register reads in every timing
   run (36 failed checks in the CODE writes and reads at 3.6 MHz), because a data bit or the
   target's own SDA release reached it as a START or STOP. Both lines now have the same latency and
   filter, an SDA edge counts as a START or STOP only with SCL high before it and one clock after it,
   and each bit is taken as SCL falls from samples taken with SCL high. The earlier advice of 300 ns
   of setup is withdrawn.

Data valid after 0.9 us at 400 kHz
   The previous logic made SDA valid 1.06 us to 1.26 us after SCL fell at 400 kHz and 3.6 MHz,
   against the 0.9 us data valid time of Fast-mode. The new filter adds a clock, and a released SDA
   is valid up to 1.46 us after SCL falls. The target now stretches the clock through a new
   open-drain SCL enable (scl_oe) whenever it changes SDA.

Fixed stretch too short for a 1 us rise
   The first stretch held SCL for three clocks after the SDA change, enough for a 300 ns rise. At
   100 kHz with a 1 us rise, SDA reached 70% 588 ns (3.6 MHz) to 739 ns (4.4 MHz) after the target
   released SCL, which fails the rule for a stretching target (SDA set up before it releases SCL),
   32 failed checks in each run. The target now releases SCL one clock after its own filter sees the
   driven level, and after at most eight clocks where another device holds SDA low. The least setup
   before the release is now 397 ns at 100 kHz and 824 ns at 400 kHz.

KEY stays armed
   After a write of A5 to KEY, a read, a write to another device, a transfer that wrote only the
   register address, a TEST byte cut by a STOP, the next byte of the KEY frame cut by a STOP, or a
   register address that was not acknowledged all left KEY armed, so the TEST write that followed
   selected a node (19 failed checks at 100 kHz in each of the twelve timing runs). A read after a
   register address that was not acknowledged was answered from the previous address (03 read from
   TEST). KEY now arms only the next data byte written, which must go to TEST, the arm survives only a
   clean end of the transfer that wrote KEY, and a register address that is not acknowledged halts
   the target until the STOP.

Planted KEY fault hidden by a read
   Rebased on the new logic, the planted fault that keeps KEY armed through its TEST write passed the
   logic testbench, because every selection was followed by a read, which now disarms KEY. The
   testbench now writes TEST again straight after KEY and TEST in one frame, and the fault fails 14
   checks.

Idle current of 17.9 uW
   The routed interface of the previous logic, simulated with the bus idle after a transfer, drew
   17.65 uW in its cells at tt, 1.8 V, half in the flip-flops' clock pins and half in the clock tree,
   and 0.25 uW more to drive its clock input, 9.9 uA in all. The bus logic now runs from a clock
   gate that a START opens.

Balanced tree on the free-running clock
   With the clock gate in place, the first routed run still drew 8.53 uW with the bus idle. The flow
   had balanced the free-running clock, which reaches only the gate and the two wake-up flip-flops,
   against the gated tree with ten 16x clock buffers of about 0.8 uW each. The flow now builds a tree
   for the gated clock only, and the idle figure is 0.78 uW (0.43 uA).

SCL's START timing applied to its synchronizer
   The first constraints bounded every path from the SDA-clocked flag into the system clock to one
   period. SCL's input delay against SDA's fall then also reached SCL's own synchronizer, which gave
   -1650 ns of setup slack, and the repair after the tree left -0.023 ns of hold. That path is now
   cut from the bound, because SCL's synchronizer is timed against clk.

SDA's data path taken for a clock
   With the START clock defined on the SDA port, the flow treated SDA's net as a clock net and did
   not buffer SDA's path into its synchronizer, which kept -0.117 ns of hold slack at the slow
   corner. A clock defined on an inverter's output was lost when the flow rebuilt the inverters
   before its tree, and openroad stopped with a segmentation fault. The clock is now defined at the
   flag's own clock pin, and the hold slack is 0.163 ns.

Spikes next to data bits and repeated STARTs
   A spike suite in the logic testbench (Fast-mode, 100 ns of setup, 20 ns rises) failed 351 checks
   on the logic that sampled once a clock. 67 of 6,480 CODE writes of 55 were lost, each followed by
   a write of AA whose data byte was not acknowledged, 32 of 720 reads lost their repeated START and
   wrote C9 into CODE, and in 11 of 840 frames of another device's traffic the target acknowledged.
   The lost writes had a spike on SCL at 0.75 to 0.95 of its low phase, or on SDA at 0.05 to 0.35 of
   SCL's high phase, next to a bit with short setup. With one sample a clock, a spiked data bit and a
   spiked repeated START both gave one sample from SCL's rise to SDA's edge, so no decoder could tell
   them apart. Both lines are now sampled on both clock edges, and a START or STOP needs SCL high for
   two samples before the SDA edge and at the next clock's first sample. The suite passes at every
   setting, and with 300 ns rises as well (0 against 116 failed checks, outside CI).

Clock phases without effect
   The first spike sweep failed the same cases at all four clock phases, because clock stretching
   after each acknowledge locks the master's timing to the system clock. The spiked bit's low phase,
   and the low phase before a spiked repeated START or STOP, is now lengthened by the run's phase
   times the clock period, counted from the end of any stretch. The previous logic then failed 0 to
   61 checks a run.

Stretch released before 250 ns of setup
   The first build with samples on both edges released a stretched SCL with SDA set up only 246 ns
   at 100 kHz and 3.6 MHz, 63 failed checks in one timing run against 250 ns. Its newest sample
   arrives half a clock earlier, and SCL was released one clock after the filter first saw the
   driven level. The target now waits until the level has shown on three clocks in a row, and the
   least setup is back to 397 ns.

Busy current of 5.4 uA
   The first routed build with the clock stopped in another device's traffic drew 9.72 uW (5.40 uA)
   through back-to-back writes to address 48 at 400 kHz, against 5 uA. The flow had built the gated
   tree from a 16x root, eight 16x buffers and two dummy loads, together 4.23 uW, and the target
   stayed awake to the end of the address byte. The tree now uses 2x buffers without dummy loads
   (1.54 uW), and the target leaves an address at its first bit that differs from 49. That gave
   3.62 uA, and 3.90 uA with the STOP flag (below).

One routing marker after the new tree
   With the 2x tree at a placement density of 0.55, the final rule check found one NS Metal marker on
   li1 at the output of flip-flop scl_previous[1], although the detailed router had finished clean.
   At a density of 0.50 the check is clean.

Spikes in another device's traffic read as a START
   With the clock stopped during another device's transfer, the START flag saw every SDA fall with
   SCL high, so a 50 ns SDA spike in SCL's high phase woke the target into a START at an arbitrary
   bit. A sweep whose data read as 92 after the spiked clock made it drive the bus in 826 of 840
   frames. A second flag, clocked by SDA rising, now records a STOP. A spike with SCL high sets both
   flags, and a wake-up with the STOP flag set is dropped on the next clock, so the sweep passes. A
   spike on SCL that overlaps another device's SDA fall still sets the START flag alone: a probe of
   330 such frames woke the target 5 and 8 times at two settings, and it never drove the bus. That
   case is not in the testbench.

STOP flag timed against the START flag
   With the new clock on the STOP flag, SCL's input delay against it was also timed into the START
   flag on SDA's falling edge, which gave -651 ns of setup slack. That path is now cut from the other
   edge's flag, and the worst setup slack is 72.1 ns.
