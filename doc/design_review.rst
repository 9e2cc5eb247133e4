Design review
=============

The plan was reviewed against the specification before design work started, a second set of cases
was read from the plan and the specification later, and the first cut was reviewed on cases that its
own testbenches did not cover (R13 to R20). The complete build was then run on cases outside its
testbenches (supply events, the bus timing of the I2C-bus specification, the logic's idle power and
the model's wake-up), which gave R21 to R30, and the build with those protections was run on a
rippling and stepping supply, at more codes and corners, on a spike sweep at Fast-mode setup and
against the model at other codes and through a dip, which gave R31 to R36. Spikes on an idle bus and
faster supply falls than the testbenches run gave R37, and short power-downs, slow ramps and the
register interface's ATEST sequence at the cold end gave R38 and R39. Each finding below gives
the failing case, its severity, the fix and the testbench or run that covers it, with its state in
this build. Figures are from the
schematic (every analog block as transistors, code and control through the level shifters), with the
ladder simulated from its extracted layout.
"tt" means the figure was read at the typical corner with ``signoff sim``; the corner figures come from
the whole ``signoff run`` that CI makes, whose table is in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R1
     - A common-mode step sees only each output's own picofarads, where a driver compensated by the
       piezo has about 7 degrees of margin, and in the differential mode the loop levels off instead
       of crossing.
     - serious
     - Each driver is stable on its own output capacitance: 20 pF Miller capacitor with a 125 kohm
       nulling resistor and a first stage degenerated to about 0.35 uS, so the loop crosses near
       1 kHz.
     - ``loop_driver`` probes drv P and drv N in turn in the full bridge at 1 nF and 10 nF, and both
       together as a common-mode probe (row ``stability_driver``). 80.2 degrees worst (fast, 10 nF) in
       the sign-off run.
   * - R2
     - Pulling both outputs to VSSA at power-down from code FF drives OUTN about 1 V below VSSA.
     - serious
     - ``bridge_clamp``: the drivers turn off and a 300 ohm switch shorts OUTP to OUTN, then a
       pull-down of about 100 nA takes the pair to VSSA.
     - ``powerdown`` enters from code FF at every corner and prints the lowest output voltage (row
       ``powerdown_entry``, at least -0.2 V). +0.7 mV worst (slow) in the sign-off run.
   * - R3
     - A start-up that senses missing core current injects all through power-down.
     - serious
     - pd arms the start-up (sense node low) and cuts its injector with a series switch, so it draws
       nothing in power-down and fires at the falling edge of pd.
     - ``powerdown`` prints the start-up branch current (row ``powerdown_startup``, 0.010 nA worst, at fast);
       ``startup`` shows recovery from a supply dip with the channel enabled (0.245 ms worst, at slow).
   * - R4
     - With VDD_LOGIC absent the shifters keep whatever state the VDDA ramp left.
     - serious
     - The shifters wake in a fixed state by sizing and capacitor asymmetry: PD to power-down, the
       others to 0. A weak cross-coupled NMOS pair holds the low node with no static current.
     - ``sequencing``: VDDA ramps in 10 us and in 1 ms with VDD_LOGIC absent, which arrives 1 ms
       after the ramp (rows ``sequencing_current``, ``sequencing_outputs``, ``sequencing_atest``).
       83.6 nA, 0.37 mV across the piezo and 2.0 mV on ATEST worst in the sign-off run.
   * - R5
     - Closing the VBG gate onto 100 pF at 0 V pulls VBG to tens of millivolts and stops the core.
     - serious
     - A follower, powered only while TPRE is high, precharges ATEST before the gate closes.
     - ``atest`` selects VBG, VREFL and VDAC in turn (row ``atest``, 0.13 mV worst in the sign-off run) and checks
       the unit PNP's emitter throughout (row ``atest_core``, 0.9996 of its value at worst).
   * - R6
     - SDA becomes valid too late for reads at 100 kHz with a 1 MHz clock.
     - serious
     - A 4 MHz system clock.
     - ``logic_bench`` reads every register at 100 kHz with a 1 us SCL rise and a system clock 5%
       slow, and measures SDA against the master's 70% threshold on every bit that the target
       drives: 2.21 us after SCL falls at worst (three clocks and the 1.42 us rise), against
       3.45 us. Row ``logic_bench`` counts a late bit as a failure.
   * - R7
     - At 3.0 V, OUTP at code FF with 4% high gain reaches 2.595 V.
     - serious
     - Drivers swing to within 0.3 V of each rail at the slow corner (0.1 V to 2.9 V was read in the
       driver's own block runs).
     - ``function`` and ``transfer`` at the slow corner. ``swing`` holds both drivers with the gain
       network and the piezo at codes 00 and FF with every reference 4% low and 4% high (rows
       ``swing_margin``, at least 0.3 V, and ``swing_level``, at most 20 mV). 0.398 V to the upper
       rail and 4.7 mV worst error at slow, 0.489 V and 5.6 mV at fast.
   * - R8
     - Scaling by code/256 lands 1 LSB short at code FF.
     - minor
     - VCM - VREFL = 0.502 V, set by the reference divider with the ladder and Rs_n loads in place
       (502.02 mV at tt after R15).
     - ``transfer`` prints ``gain_error_pct``; ``function`` reads code FF.
   * - R9
     - The gain-error budget left out about -0.8% of systematic terms.
     - minor
     - Bandgap amplifier offset sigma 0.40 mV, drv N loop gain above 50 dB.
     - ``transfer`` with 10 mismatch samples at every corner (row ``gain_error``); ``loop_driver``
       prints the drivers' low-frequency loop gain (``gain_drvn_db``, 51.9 dB at tt).
   * - R10
     - vgamp offset moves IOUT off the dump bus and bends the transfer.
     - minor
     - vgamp offset sigma 0.42 mV (75 samples at tt in its block runs).
     - ``transfer`` ``inl_lsb`` with 10 samples at every corner.
   * - R11
     - An NMOS input pair at 1.2 V keeps 0.15 V of tail headroom at the slow corner.
     - minor
     - PMOS pairs in the reference buffer, vgamp and the atest follower. The drivers keep an NMOS
       pair, because in weak inversion (W = 40 um, L = 2 um at 50 nA) its VGS is about 0.88 V at
       ss, -40 C, which leaves 0.33 V on the tail at 1.25 V.
     - ``loop_refbuf``, ``loop_tia`` and ``loop_driver`` print each amplifier's tail and load margin
       at its operating point (rows ``headroom_refbuf``, ``headroom_tia`` and ``headroom_driver``,
       at least 0.1 V) at every corner.
   * - R12
     - Wired as first drawn, OUTP would stay at VCM for every code.
     - minor
     - VCM feeds vgamp (+), drv N (+) and drv P's Rg_p; drv P (+) is VDAC.
     - ``function``: 6.2 mV worst error over codes 00 to FF at tt, 13.9 mV at fast.
   * - S1
     - A write from code FF to 00 saturates both drivers while only picofarads hold the common
       mode, so one output could be pushed beyond a rail.
     - serious
     - None needed in this build: the case does not occur with these drivers. Both outputs slew
       together and stay between 0.47 V above VSSA and 0.48 V below VDDA at every corner.
     - ``codestep`` writes FF to 00 in one step at every corner (rows ``codestep_low``, at least
       -0.2 V, and ``codestep_high``, at most 0.2 V above VDDA). Lowest output 0.474 V (tt, 10 nF),
       highest 0.478 V below VDDA (slow), through the write to 00 and the write back to FF.
   * - S2
     - The follower needs TSEL to pick its node while TPRE is high, but the register table applied
       TSEL after the precharge.
     - serious
     - TSEL changes as TPRE rises and picks the follower's input at once; every output gate stays
       open while TPRE is high; TPRE falling closes the selected gate (decoded in ``atest_mux``).
     - ``atest`` drives that sequence. The register interface must follow it and is not built yet.
   * - R13
     - Every loop testbench held PD low from the start and began with a plain operating point. At ff,
       -40 C the DC solve failed its gmin and source stepping, fell back to a 10 us transient and
       read the bandgap loop with the tester load at a false point (109 dB of loop gain).
     - serious
     - Each loop testbench first runs an 8 ms transient from a PD release and averages VBG, VCM,
       VDAC and OUTP - OUTN over its last 0.5 ms. The AC runs' point then comes from a 6 ms
       transient with PD low from the start (ngspice's ``optran 0 0 0 50u 6m 0``, over twice the
       longest wake-up), and the
       testbench prints VBG, VCM, VDAC, OUTP and OUTN at that point, unloaded and with the tester
       load. The post script gives no figure when VBG, VCM or VDAC is more than 1% from the settled
       transient or OUTP - OUTN more than 0.5 LSB from it. ``bandgap_tc`` settles VBG from a PD
       release at -40 C and 85 C and holds both ends of its DC sweep to within 1% of them.
     - ``loop_bandgap``, ``loop_refbuf``, ``loop_tia``, ``loop_driver`` and ``bandgap_tc`` at every
       corner, and at the crossed corners below. At ff, -40 C the bandgap loop with the tester load
       now reads 62.5 dB and 114.5 degrees, against 109.3 dB and 101.6 degrees before.
   * - R14
     - After the enable edge VCM settles in 0.2 ms and VDAC in 0.7 ms, and while VDAC lags, drv N
       drives OUTN up to 2.4 V with OUTP near 0 V. The differential output reached -2.32 V into
       1 nF (ff, 4.5 V, -40 C) and -1.05 V into 10 nF (tt, 4.5 V, 60 C). A supply dip with the
       channel enabled restarts the references and brings the lag back.
     - serious
     - ``bridge_hold`` keeps the drivers off and the clamp closed while pd is high, the bandgap
       start-up is armed, VCM is less than about 20 mV above VBG, or VDAC is more than about
       15 mV below VCM (30 mV once released). It holds with no bias, no supply or no logic
       supply. The drivers' output stage is four times wider and their Miller capacitor is
       30 pF, so a full-scale code step into 10 nF overshoots by less than 0.10 V.
     - ``wakeup`` (rows ``wakeup_reverse``, at least -0.60 V, and ``wakeup_overshoot``, at most
       0.10 V, at 3.0 V and 4.5 V, 1 nF and 10 nF), ``codestep`` (FF to 00 and back,
       ``codestep_reverse`` and ``codestep_overshoot`` at 1 nF and 10 nF) and ``startup``
       (``startup_reverse`` through the dip at 1 nF and 10 nF), each run with ``signoff sim`` at
       tt, slow and fast. Lowest differential output -0.15 mV in wakeup, -0.572 V in codestep
       (fast, 10 nF, code 00 settles at -0.51 V) and -7.8 mV through the dip (fast, 1 nF); largest
       overshoot 6.1 mV in wakeup and 0.063 V in codestep (fast, 10 nF). The two cases of the
       finding read -0.15 mV and -0.0002 mV.

   * - R15
     - VCM - VREFL read 0.511 V against 0.502 V at tt, slow and fast, which put the endpoint gain
       error at +1.4% to +1.9% before mismatch and spent half of the 4% allowance.
     - minor
     - The reference divider is built from the ladder's own unit (res_high_po_1p41, l = 580 um), so
       its ratio holds at every resistor corner, and its lower leg is trimmed (two units of
       l = 594.3 um) for 0.4183 of VBG with its real loads, the ladder and the 5 Mohm Rs_n. The
       budget of the gain error's terms is kept below.
     - ``function`` prints ``refdiff_mv``: 502.02 mV at tt, 501.44 mV at slow and 500.59 mV at fast
       (511.0, 516.2 and 503.5 mV before). ``transfer`` with 10 mismatch samples reads -1.01% to
       +0.59% at slow and -1.26% to +0.58% at fast (``signoff sim``), and the whole sign-off run
       holds row ``gain_error`` at every corner.
   * - R16
     - A model fault planted in the ladder's schematic reaches no run once the ladder is extracted.
     - serious
     - The model fault goes into a cell that stays a schematic.
     - Fault ``model_gain_five_units`` sets drv P's Rf_p to five units in ``cells/gain_network.spice``,
       which every testbench simulates from its schematic. With it the model testbench at tt reads
       a drv P gain of 2.250 and a model gain error of -5.03%, so row ``model_gain_error`` fails.
   * - R17
     - A model built from resistor ratios alone misses the transistors by about 5 mV at code FF.
     - serious
     - The model takes each driver's closed-loop gain and offset from a block run.
     - The ``model`` testbench measures both drivers with the gain network at two input points at
       the corner (tt: drv P 2.4996, drv N 2.4992, against 2.5 from the ratios) and compares the
       model with the transistor channel at 16 codes. Row ``model_agreement`` reads 0.56 mV at tt,
       0.26 mV at slow and 0.88 mV at fast with ``signoff sim``.
   * - R18
     - The first cut's sign-off run took about 210 core-minutes, 164 of them in the 30 transfer
       runs, and the added configuration, loop transients and faults add more.
     - serious
     - The layout fault is aimed at LVS and the circuit fault at the short powerdown testbench. Rows
       that share a testbench share its runs (loop_driver, codestep and startup lost one run a
       corner each). ``make test`` prints each testbench's runs and core minutes after the
       sign-off runs.
     - ``.ci/run`` on a clean clone of commit 26b45b0 took 47 minutes on 8 cores and
       295 core-minutes, 212 of them in the 30 transfer runs. The transfer could not be made
       cheaper without moving its figures (attempts in ``doc/failures.rst``), so the loop, wake-up,
       code-step, start-up and ATEST testbenches were trimmed, each checked at every corner against
       the run before. On clean clones of commits b59e3f6 and c07be60, with the model, the register
       interface, the flow and all four faults, ``.ci/run`` took 25.4 and 24.2 minutes and 184 and
       177 core-minutes, 100 and 99 of them in the transfer. Met in that run, but the machine's own speed was seen to vary by a
       factor of 2.4, and the README says so.
       With the supply and regulation checks of the hold (R21 to R24), the supply events, the
       wake-up at codes 40 and 80 and the model's 1 nF wake-up, ``.ci/run`` on a clean clone of
       commit 7d56031 took 44.3 minutes and 319 core-minutes, 159 of them in the transfer. A
       transfer sample run beside the circuit of commit bb57de1 took 14% longer. With the supply
       rejection (R31 to R36), ``.ci/run`` on a clean clone of commit f409fcf, with nothing else
       running, took 60 minutes and 433 core-minutes, 196 of them in the transfer (6.5 minutes a
       run, against 3.2 in the timing of commit 7b39f69; run side by side here, the circuits of
       7b39f69, 0b15150 and f409fcf took 6.9 to 7.4 minutes a transfer sample). CI time is open in
       ``signoff/pending``.
   * - R19
     - A read at 400 kHz with a 1 us SCL rise cannot meet its data-valid time.
     - minor
     - Fast-mode runs use a 300 ns rise.
     - ``logic_bench`` writes and reads every register at 100 kHz with a 1 us rise and at 400 kHz
       with 300 ns. At 400 kHz SDA is valid 1.21 us after SCL falls. The target reads START and
       STOP from SDA one system clock later than SCL, so a data bit that settles less than one
       clock before SCL rises can be taken for a STOP (tried on a copy with SDA released 100 ns
       ahead of SCL, which failed). It then needed about 300 ns of data setup. Since R26 and R34
       the target meets Fast-mode's 100 ns, which ``logic_bench`` runs, and the datasheet gives the
       timing table instead.
   * - R20
     - Raising TPRE on a deselect runs the follower from a floating input.
     - minor
     - A write of 00 to TEST opens every gate at once, without TPRE. ``atest`` already deselects
       this way.
     - ``logic_bench`` writes 00 to TEST after a selection, armed and unarmed, and checks that no
       TPRE pulse follows and that TSEL reads 00.
   * - R21
     - VDDA ramps from 0 V with PD already low. The hold released at VDDA 2.0 V to 2.6 V and the
       drivers followed the rising supply: code 00 reached -0.75 V into 10 nF at the fast corner,
       and +1.45 V the wrong way after a 10 us ramp. Reproduced in ``supply_events`` at fast, code
       00, 10 nF: -0.600 V during the ramp.
     - serious
     - ``bridge_hold`` compares a 28-unit divider of VDDA with VBG (filtered through 8 Mohm and
       8 pF) and holds below 2.8 V rising and 2.7 V falling, with no code-step filter. The hold is
       its own default with no bias, and the held pair is tied to VCM (``bridge_floor``).
     - ``supply_events`` cases 1 and 2 (10 us and 1 ms ramps, codes 00 and 80, 10 nF and 1 nF) at
       every corner, rows ``supply_events_span`` (at most 0.10 V beyond the span from 0 V to the
       settled value) and ``supply_events_reverse`` (at least -0.60 V). In the clean-clone sign-off
       run of commit 7d56031 code 00 reads -0.574 V at worst (fast, 10 nF, 0.068 V beyond its span,
       from the clamp's opening) and code 80 stays inside its span.
   * - R22
     - A 5 ms brown-out to 1.8 V with PD low. The bridge was released during the brown-out and,
       after it, while vgamp was still railed, so the piezo saw +3.30 V at code FF and +2.49 V at
       code 00 (fast, 1 nF). Reproduced at fast, code 00, 10 nF: +1.595 V after the brown-out.
     - serious
     - Release also needs vgamp in regulation, a two-sided window of about 10 mV of IOUT around VCM
       (25 mV once released) that replaces the VDAC-below-VCM check, so VDAC is pinned to the
       programmed code. Its flag asserts after about 300 us, so code steps do not hold the bridge.
       The supply check presets the reference flags while VDDA is low.
     - ``supply_events`` cases 1 and 2 (brown-out at codes 00 and 80) at every corner, rows
       ``supply_events_span`` and ``supply_events_recovery`` (VDDA back in range to 0.5 LSB, at
       most 10 ms). In the same run the differential output stays within 0.10 V of its span through
       the ramp and the brown-out at both codes (0.068 V at worst, code 00, fast) and recovers within
       3.5 ms.
   * - R23
     - A 50 us dip to 1.5 V with 10 us edges. The clamped outputs followed the falling supply to
       -0.34 V (fast) and -0.42 V (ff, -40 C), and at the slow corner the hold came about 14 us late
       and OUTP stayed 0.44 V above the falling VDDA. Reproduced at code FF, 10 nF: 0.39 V above
       VDDA at tt and 0.455 V at slow.
     - serious
     - The supply check follows a fall within about 0.5 us, an 8 pF capacitor keeps the hold's bias
       through the fall, the clamp's short is 160 um devices (about 60 ohm against 300 ohm, about
       1 us at 10 nF with VDDA at 2 V at the slow corner), and ``bridge_floor`` floors each output
       with a follower from VDDA while the bridge is held.
     - ``supply_events`` cases 3 and 4 (dip at code FF, 10 nF and 1 nF) at every corner, rows
       ``supply_events_low`` (at least -0.2 V) and ``supply_events_high`` (at most 0.2 V above
       VDDA). In the same run the outputs stay between -0.101 V (fast, 1 nF) and 0.027 V above VDDA
       (slow, 10 nF), and recover within 4.2 ms.
   * - R24
     - Wake-up into 10 nF overshot its settled value by 0.103 V at code 80 (tt) and 0.226 V at code
       40 (ss, 85 C), because drv P arrives while drv N is still low. With the new hold and the
       VCM tie in place, code 40 still read 0.185 V at tt.
     - minor
     - Both drivers are released while the short stays closed for about 1 ms more, so the shorted
       pair rises to the stronger driver's level first and the piezo then moves one way only. This
       lengthens the wake-up to at most about 5.4 ms, within the 10 ms limit.
     - ``wakeup`` at codes 40 and 80 into 10 nF beside code FF at both loads and supply ends, at
       every corner, rows ``wakeup_overshoot_codes`` and ``wakeup_reverse_codes`` (the span rule)
       and ``wakeup_span`` at code FF. In the same run code 40 reads 0.065 V at worst (fast), code 80
       and code FF under 2 mV, and the wake-up 5.37 ms at worst (slow, 10 nF, 4.5 V). Into 1 nF code
       40 then read 0.090 V at tt and 0.103 V at fast (``signoff sim``), over the 0.10 V of the span
       rule. A short that opens gradually brought it to 0.051 V but drove code 00 into 1 nF to
       -0.678 V after a brown-out and was withdrawn. R33 closes the 1 nF case.
   * - R25
     - One 50 ns spike on SCL while it is low, during a CODE write, added a clock and wrote CODE 34 as
       3A or CB. A 50 ns spike on SDA while SCL is high aborted the transfer.
     - serious
     - SCL and SDA pass the same two synchronizer stages and a vote of three samples, so a spike of
       up to 50 ns is sampled at most once and never wins.
     - ``logic_bench`` writes CODE with one 50 ns spike on SCL in its low phase and on SDA in its
       high phase at 5%, 35%, 65% and 95% of the phase, at 3.6, 4.0 and 4.4 MHz and four clock
       phases each. The previous logic failed spike writes at every one of the twelve settings. The
       new logic reads 0 failures.
   * - R26
     - SDA passed one synchronizer stage more than SCL. At 400 kHz with 100 ns of data setup a data
       bit or the target's own SDA release was read as a START or STOP, and SDA was valid 1.06 us to
       1.26 us after SCL fell, against 0.9 us.
     - serious
     - The same latency and filter on both lines, a START or STOP only with SCL high before the SDA
       edge and one clock after it, and clock stretching through a new open-drain enable
       (``scl_oe``), which holds SCL low until the target's own filter sees the new SDA level.
     - ``logic_bench`` at 400 kHz (100 ns setup, no hold, 300 ns rise) and at 100 kHz (250 ns
       setup, 1 us rise), at 3.6, 4.0 and 4.4 MHz and four clock phases each, with a master that
       reads SCL back. The previous logic lost 36 checks at 3.6 MHz. The new logic reads 0 failures,
       SDA valid 2.53 us after SCL falls at 100 kHz (3.45 us allowed), and at least 824 ns (400 kHz)
       and 397 ns (100 kHz) of setup before a stretched SCL is released.
   * - R27
     - The routed interface drew 17.9 uW (about 10 uA) from the logic supply with the bus idle, half
       in the flip-flops' clock pins and half in the clock tree.
     - serious
     - A flip-flop clocked by SDA falling captures a START, two flip-flops on the free-running clock
       synchronize it and open a clock gate (sky130_fd_sc_hd__dlclkp_1), and every other register
       runs on the gated clock, which stays open from START to STOP and while TPRE counts. The flow
       times the START flag as its own clock, builds a tree for the gated clock only and counts
       registers that no clock reaches as violations.
     - ``flow`` simulates the routed netlist in Icarus through an idle window after reset and one
       after a transfer, and reads the power of each in openroad with the routed parasitics. Row
       ``logic_idle_current``: 0.435 uA (0.783 uW) against 1.0 uA, 0 of 76 registers unclocked.
   * - R28
     - After a KEY write, a read, a write to another address, a pointer-only write or a byte cut by a
       STOP left the arm set, and a register address that was not acknowledged kept the old one for
       the next read.
     - minor
     - KEY arms only the next data byte written, which must go to TEST, and the arm survives only a
       clean end of the transfer that wrote KEY. A register address that is not acknowledged halts
       the target until the STOP.
     - ``logic_bench`` tries each disarming case in every timing run and then a TEST write, and
       reads after an address that was not acknowledged. The previous logic failed 19 checks at
       100 kHz in each run. Fault ``key_stays_armed`` fails 14 checks.
   * - R29
     - The model's wake-up (enable edge to within 0.5 LSB of code FF) was off from the transistors'
       by -9.3% (tt), +13.3% (slow) and -6.4% (fast) into 10 nF and by up to +47% into 1 nF, because
       every parameter was taken at 10 nF and one time constant from a one-code step.
     - minor
     - The piezo's capacitance is a model parameter. The drivers' slew and time constant are
       measured at 1 nF and 10 nF in a run of the drivers with the gain network that replays the
       references' waveforms and releases where the real hold cell released in the references run.
     - The ``model`` testbench prints both wake-up times at both loads, the transistors' from the
       16-code channel run (10 nF, counting down from FF) and one 1 nF wake-up run. Rows
       ``model_wakeup_1n`` and ``model_wakeup_10n`` (at most 10%) at every corner.
       In the clean-clone sign-off run of commit 7d56031 the model reads within 0.60% of the
       transistors at every corner and both loads (3.02 ms to 4.64 ms).
   * - R30
     - Row ladder_inl has samples and named no corners, so it ran at the typical corner only.
     - minor
     - The locked row names tt, slow and fast.
     - ``signoff run signoff/ladder.toml`` runs 10 samples at each corner. In the clean-clone run
       the worst INL is 0.057 LSB at tt, 0.059 LSB at slow and 0.058 LSB at
       fast, against 1 LSB.
   * - R31
     - 100 mV peak-to-peak of 1 kHz ripple on VDDA put 42 mVpp across the piezo at tt (7.6 dB of
       rejection) and 47 mVpp at the slow corner. VBG passed it at 9 dB: the Miller capacitor on the
       bandgap's common PMOS gate tied that gate to the core's top node, so every PMOS source passed
       the ripple once the loop gain fell. An AC sweep of the previous build read VBG at -9.3 dB at
       1 kHz and 0 dB at 10 kHz (tt).
     - serious
     - Bandgap: the Miller capacitor feeds the cascode node of the input leg, whose cascode carries
       its current to the common gate, a 7 pF capacitor refers that gate to VDDA, a long diode bleeds
       the cascode node at start-up, 0.5 pF holds the start-up's sense node low, and a sense device of
       32 units lets the start-up go before VBG overshoots (3.31 V with 4 units). Reference buffer:
       an NMOS source follower from VDDA drives VCM, with the compensation capacitor on its gate to
       VSSA, in place of a PMOS output whose gate its Miller capacitor tied to VCM. vgamp: the
       compensation capacitor feeds its folded node, not the output device's gate. Drivers: drv N's
       Miller capacitor is 27/50 of drv P's, so both loops cross together and the outputs move
       alike. No filter on VBG.
     - ``psrr`` at every corner: AC sweeps from VDDA to OUTP - OUTN, VBG, VCM and VDAC at codes 00
       and FF from points solved by a 6 ms transient, a transient with 100 mVpp at the worst
       frequency and code from a power-down release, whose settled point the sweeps' points must
       match, and the output noise. Rows ``psrr`` (at least 30 dB), ``psrr_ripple`` (at most
       3.2 mVpp) and ``psrr_hold`` (the bridge stays released). In the clean-clone sign-off run of
       commit f409fcf the output rejects 35.2 dB at tt (1 kHz, code 00; 1.73 mVpp for 100 mVpp),
       34.7 dB at slow (794 Hz, code FF; 1.82 mVpp) and 35.3 dB at fast, without a hold, and VBG
       55 dB at 1 kHz and at least 38.7 dB up to 100 kHz. The noise of OUTP - OUTN from 0.1 Hz to
       100 kHz at code FF reads 0.52 mV rms at each corner. The channel draws 12.1 uA at tt (row
       ``supply_current``).
   * - R32
     - Steps of VDDA by 0.3 V to 0.5 V in 10 us moved the output by 33 mV to 120 mV for about a
       millisecond, and a step from 3.0 V to 4.5 V in 100 us set the hold's flags through their
       capacitors to VDDA, so the piezo went to 0 V and woke again.
     - serious
     - The excursion follows from R31. The regulation and VCM flags' 8 pF capacitors sit on VSSA
       instead of VDDA, and the supply check still presets both flags below 2.7 V. Only a fall below
       the supply check's 2.7 V holds the bridge.
     - ``supply_steps`` (case 5 of the supply-event deck) at every corner: code 80 into 10 nF, VDDA
       up 0.5 V and back in 10 us from 3.0 V and 3.6 V, down first from 4.5 V, then across the whole
       range in 100 us. Rows ``supply_steps_error`` (at most 19.6 mV from the settled value through
       the 0.5 V steps) and ``supply_steps_holds`` (no hold). In the clean-clone sign-off run the
       steps move the output by 6.4 mV at tt, 9.1 mV at slow and 4.7 mV at fast, without a hold.
   * - R33
     - Code 40 into 1 nF passed its settled value by 0.142 V at ss, 85 C after wake-up (0.103 V at
       fast), and code 20 into 1 nF read 0.087 V at fast: drv P sourced drv N's class-AB limit
       through the closed short, and that current charged 1 nF as the short opened.
     - serious
     - The drivers take the control input ``full`` from the hold. While the short is closed their
       class-AB reference sink keeps half a unit of its three, so the sink limit and the current in
       the short are a sixth; the full limit returns a few microseconds before the short opens.
     - ``wakeup`` at codes 20 and 40 into 1 nF beside the present cases at every corner, rows
       ``wakeup_overshoot_codes_1n`` and ``wakeup_reverse_codes_1n`` (the span rule, 0.10 V). In the
       clean-clone sign-off run both codes stay within 0.04 mV of their span at every corner.
       ``make crossed CROSSINGS=ss_hot_low BENCHES=wakeup`` (ss, 3.0 V, 85 C) on this circuit met
       every wakeup row: codes 20 and 40 into 1 nF within 0.013 mV of their span, code FF into
       10 nF 0.040 V past its settled value, and the wake-up within 3.84 ms.
       ``make supply_matrix`` ran its 96 cases on this circuit with every limit met, code 40 into
       1 nF within 0.73 mV of its span after every event; the datasheet gives its summary.
   * - R34
     - A 50 ns spike on SCL late in its low phase, or on SDA early in SCL's high phase, moved that
       line's voted edge by one clock, and the master's SDA change 100 ns before SCL rose read as a
       STOP: 36 of 2,160 writes lost at 3.6 MHz and 4.0 MHz in RTL. At one sample a clock a spiked
       data bit and a spiked repeated START gave the same samples.
     - serious
     - SCL and SDA are sampled on both clock edges; a START or STOP needs SCL high for two samples
       before the SDA edge and at the next clock's first sample. A stretched SCL is released once the
       driven level has shown on three clocks in a row.
     - ``logic_bench``: single 50 ns spikes at ten offsets across every bit of a data byte (SCL in
       its low phase, SDA in SCL's high phase) at Fast-mode 100 ns setup and a 2.5 us SCL period,
       and spikes next to repeated STARTs and STOPs at 0.6 us setup, at 3.6, 4.0 and 4.4 MHz with four
       clock phases each. 0 failures in about 1.36 million checks; the previous logic failed 423.
       Fault ``key_stays_armed`` still fails 14 checks. A spike on SCL that overlaps another device's SDA
       fall can still set the START flag alone (5 and 8 of 330 probe frames woke the target, which
       never drove the bus); that case is not in the testbench.
   * - R35
     - Another device's traffic kept the interface's clock running: 14.3 uA at 400 kHz.
     - minor
     - The clock stops again after an address bit that differs from 49, only with TPRE idle, the
       synchronizers and filters are loaded from the pins when it starts, a repeated START wakes it
       as a START does, and a flag clocked by SDA rising records a STOP so that a spike with SCL high
       does not wake it. The gated tree uses 2x buffers without dummy loads.
     - ``logic_bench`` runs a TEST write followed at once by another device's traffic (TPRE still
       falls 100 us later) and a repeated START to 49 after another address at 100 kHz. ``flow``
       prints ``busy_current_ua`` from a VCD of the routed netlist with its parasitics through writes
       of three bytes to address 48 at 400 kHz: 3.90 uA against 5 uA (row
       ``logic_busy_current``), idle 0.411 uA, 87 registers, setup slack 72.1 ns and hold slack
       0.166 ns at tt.
   * - R36
     - The model's wake-up, fitted to code FF, read +51% at code 00 and +25% at code 40 into 1 nF at
       tt and never overshot; through a 50 us dip it recovered 18% late, waiting a whole enable delay
       after VDDA returned, and its 20 us clamp estimate left 73.5 mV across the piezo. At 22 nF it
       said nothing.
     - minor
     - The model carries the release per anchor code, the clamp's delay, a dump rate, a slew-limited
       lag and a decay fitted at codes 00, 40 and FF into 1 nF and 10 nF to the drivers' block runs,
       the measured clamp resistance, and a 2.8 V rising and 2.7 V falling supply check that holds
       and releases as the hold does. Outside 1 nF to 10 nF it warns that it extrapolates.
     - ``model_dynamics`` at every corner compares the model with the transistors at codes 00, 40
       and FF into 1 nF and 10 nF and through a 50 us dip to 1.5 V at code FF into 10 nF, apart from
       the ``model`` testbench so that fault ``model_gain_five_units`` does not rerun it. Rows
       ``model_wakeup_codes`` (10%), ``model_overshoot`` (20 mV) and ``model_recovery`` (10%). In
       the clean-clone sign-off run: wake-up within 6.26%, 5.64% and 1.17%, overshoot within
       1.10 mV, 1.17 mV and 1.38 mV, recovery within 1.41%, 0.72% and 0.75% at tt, slow and fast.
       The model is early at code 40 and code 00, because the channel releases its drivers a little
       later than the references run from which the model takes its release. With the bandgap's
       VBG overshoot at start-up (recorded in ``doc/failures.rst``) the slow corner read 14.7%.
   * - R37
     - An SDA spike on an idle bus hides a START just after it. VDDA falling to 0 V in 10 us takes an
       output 0.3 V past a rail.
     - minor
     - None. The README and datasheet state both limits.
     - No testbench runs either case.
   * - R38
     - After 5 us to 50 us of power-down or a 10 ms ramp at 3.0 V, -40 C, the bandgap crept for up
       to 19 ms.
     - serious
     - Start-up held until core_top passes a threshold; mirrors cleared in power-down.
     - ``restart``, rows ``restart_wakeup`` and ``restart_startup``.
   * - R39
     - vgamp's output stage rang near 4 MHz (Q 43 at ss, 4.5 V, -40 C), and ATEST read VDAC 1.3 mV
       off.
     - serious
     - 50 fF Miller capacitor onto the output device's gate.
     - Rows ``atest_sequence`` and ``stability_tia_output``.

Gain error budget
-----------------

Every voltage that sets the transfer is VBG times a ratio of resistors, so the endpoint gain error is
the sum of the terms below. The systematic columns are read without mismatch from a copy of the
function testbench that also probes VBG, VDAC and both drivers' feedback nodes at the settled codes
00 and FF, each term given as its share of the 2.500 V differential span. The sigma column is an
estimate for each term from its devices' mismatch.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 10 33

   * - Term
     - tt
     - slow
     - fast
     - Sigma
     - Basis of the sigma
   * - VBG against 1.200 V
     - -0.00%
     - -0.06%
     - -0.35%
     - 0.37%
     - Bandgap amplifier offset, 0.40 mV multiplied by about 11 in the core
   * - VCM - VREFL against 0.50196 V x VBG / 1.20 V
     - +0.01%
     - -0.04%
     - +0.07%
     - 0.06%
     - Reference buffer pair, 0.6 mV on VBG (0.05%), and the divider's units (0.03%)
   * - Ladder Rf to R, with vgamp's gain
     - +0.01%
     - +0.00%
     - +0.02%
     - 0.055%
     - Rf of two units (0.049%) and the ladder's full-scale current (0.024% over 10 samples of the
       ladder testbench)
   * - Gain network ratios
     - +0.00%
     - +0.00%
     - +0.00%
     - 0.05%
     - 0.11% a unit, drv P 6:4 (0.043%) and drv N 5:2 (0.087%), each on half the span
   * - Drivers' loop gain
     - -0.02%
     - -0.01%
     - -0.04%
     - none
     - Read from the movement of each feedback node between codes 00 and FF
   * - Offsets
     - 0
     - 0
     - 0
     - 0.084%
     - vgamp, 0.42 mV on 502 mV. The drivers' offsets move both endpoints alike and leave the
       endpoint gain unchanged.
   * - Total
     - +0.00%
     - -0.12%
     - -0.29%
     - 0.39%
     - Root sum of squares

The lower leg of the reference divider is trimmed so that VCM - VREFL is 0.4183 of VBG with its real
loads: the ladder's input resistance (two of its units) and Rs_n (5 Mohm). The divider is built from
the ladder's own unit, so the ratio holds at every resistor corner. With the plan's allowance of
2.3 sigma for the worst of 10 samples, the budget gives about -1.2% at the fast corner against the
specification's 4%.

The transfer testbench reads the whole term with 10 mismatch samples:

.. list-table::
   :header-rows: 1
   :widths: 16 24 12 16 16

   * - Corner
     - Gain error
     - Sigma
     - INL, worst
     - DNL, worst
   * - slow
     - -1.01% to +0.59%
     - 0.48%
     - 0.44 LSB
     - 0.21 LSB
   * - fast
     - -1.26% to +0.58%
     - 0.54%
     - 0.28 LSB
     - 0.18 LSB

Without mismatch the slow corner reads -0.139%. The estimate leaves out the mismatch of the
bandgap's PNPs and resistors, and a sigma from 10 samples is itself uncertain by about 25%.

The ladder unit's own sigma was read in a block run outside CI: ngspice with the kit's tt_mm section
and 200 separate instances of each unit at 1 V, seed 1. The res_high_po_1p41 unit with l = 580 um
reads 0.069% (kit formula 0.072%), and the earlier res_high_po unit with w = 0.35 um and
l = 133.6 um reads 0.30%. Both have a mean of 133.9 kohm.

Crossed corners
---------------

The locked corners pair the slow process with 3.0 V and -40 C and the fast process with 4.5 V and
85 C. The specification's ranges also allow the crossings below, and each block's shortest testbench
is run once at each of them with ``make crossed JOBS=6``, outside CI. The target writes one
configuration for each crossing under ``build/crossed/``, runs the testbenches through ``signoff sim``
with at most ``JOBS`` ngspice processes, and gathers what signoff printed in
``build/crossed/summary.txt``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDDA
     - Temperature
     - Resistors and capacitors
     - VDD_LOGIC
   * - ss_cold_high
     - ss
     - 4.5 V
     - -40 C
     - high
     - 1.6 V
   * - ff_hot_low
     - ff
     - 3.0 V
     - 85 C
     - low
     - 1.95 V
   * - ss_rc_low
     - ss
     - 3.0 V
     - -40 C
     - low
     - 1.6 V
   * - ff_rc_high
     - ff
     - 4.5 V
     - 85 C
     - high
     - 1.95 V
   * - sf_cold_high, fs_cold_high
     - sf, fs
     - 4.5 V
     - -40 C
     - typical
     - 1.6 V
   * - sf_hot_low, fs_hot_low
     - sf, fs
     - 3.0 V
     - 85 C
     - typical
     - 1.95 V

Two passes were made. The first ran on the circuit of commit a1542d2, before the bridge hold and the
re-centred divider, and met every row once two testbench figures were corrected: the sequencing
testbench's window took in the shifters' switching charge, and the start-up branch's tens of
femtoamperes at ss_cold_high needed ``as_printed``. It also read VCM - VREFL at 0.516 V at
ss_cold_high against 0.503 V at ff_hot_low, a 2.6% spread of the gain that the divider built from the
ladder's unit removed (R15).

The table gives the second pass, on the circuit of commit bb44f8b: the bridge hold, the re-centred
divider, the extracted ladder and the swing testbench. It was run with ``make crossed JOBS=4
PER_RUN=2``, and the last three crossings were started by hand with the same configurations to share
the cores. The wakeup rows run at both supply ends and both loads at each crossing, whatever the
crossing's own VDDA, and each cell gives the worst of the four. The loop testbenches give the worst
phase margin of their probe cases, and the ladder its worst of 10 mismatch samples. The codestep,
transfer, supply and bandgap_tc testbenches are not part of this set.

Two runs at fs_hot_low gave no figure in the pass. The bandgap loop with the tester load was read at a
false point (VBG = 0.010 V), which the operating-point check refused, because ngspice's ``reset`` had
returned the transient start to its default, and the start-up testbench at 1 nF passed its 10 minute
time-out while the trapezoidal rule rang through power-down. Both testbenches were mended (see
``doc/failures.rst``), and the table gives the reruns of those two at fs_hot_low from commit 26b45b0.
The other crossings were not run again after the mends, which change only the loaded loop's
transient start and the integration method of the start-up and power-down testbenches.
At sf_hot_low a third loop_driver run, a copy of the 10 nF case that the configuration no longer makes,
was stopped after 14 minutes, and that column's driver headroom is read from the 10 nF run's own
print of the same operating point. The sf_hot_low column was read from the runs' figures, because
its ``signoff sim`` was stopped with that run.

.. list-table::
   :header-rows: 1
   :widths: 9 11 16 8 8 8 8 8 8 8 8

   * - Block
     - Testbench
     - Figure (limit)
     - ss_cold_high
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
     - sf_cold_high
     - sf_hot_low
     - fs_cold_high
     - fs_hot_low
   * - bandgap
     - startup
     - VBG within 1%, ms (at most 2)
     - 0.728
     - 0.182
     - 0.163
     - 0.323
     - 0.223
     - 0.228
     - 0.221
     - 0.228
   * - bandgap
     - loop_bandgap
     - phase margin, deg (at least 45)
     - 109.1
     - 109.1
     - 107.3
     - 108.7
     - 109.2
     - 109.0
     - 108.9
     - 109.0
   * - refbuf
     - loop_refbuf
     - phase margin, deg (at least 45)
     - 83.13
     - 77.01
     - 78.43
     - 81.38
     - 81.17
     - 78.90
     - 81.42
     - 79.09
   * - refbuf
     - loop_refbuf
     - tail margin, V (at least 0.1)
     - 2.01
     - 0.719
     - 0.487
     - 2.25
     - 1.96
     - 0.611
     - 2.12
     - 0.774
   * - vgamp
     - loop_tia
     - phase margin, deg (at least 45)
     - 80.89
     - 70.50
     - 73.59
     - 78.63
     - 76.36
     - 74.58
     - 77.54
     - 75.68
   * - vgamp
     - loop_tia
     - tail margin, V (at least 0.1)
     - 2.13
     - 0.896
     - 0.616
     - 2.43
     - 2.08
     - 0.791
     - 2.25
     - 0.963
   * - drivers
     - loop_driver
     - phase margin, deg (at least 45)
     - 85.97
     - 79.46
     - 83.97
     - 82.22
     - 80.96
     - 79.40
     - 86.39
     - 83.68
   * - drivers
     - loop_driver
     - tail and load margin, V (at least 0.1)
     - 0.333
     - 0.42
     - 0.318
     - 0.41
     - 0.385
     - 0.532
     - 0.306
     - 0.377
   * - drivers
     - swing
     - margin to a rail, V (at least 0.3)
     - 0.493
     - 0.395
     - 0.397
     - 0.497
     - 0.493
     - 0.395
     - 0.493
     - 0.395
   * - drivers
     - swing
     - output error, mV (at most 20)
     - 9.71
     - 10.77
     - 7.08
     - 14.31
     - 9.81
     - 10.91
     - 9.9
     - 11.06
   * - ladder
     - ladder
     - INL, 10 samples, LSB (at most 1)
     - 0.0526
     - 0.067
     - 0.0633
     - 0.0563
     - 0.0527
     - 0.0643
     - 0.0531
     - 0.0694
   * - test mux
     - atest
     - ATEST error, mV (at most 1)
     - 0.13
     - 0.083
     - 0.042
     - 0.171
     - 0.108
     - 0.1
     - 0.126
     - 0.156
   * - test mux
     - atest
     - PNP emitter ratio (at least 0.95)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - level shifters
     - sequencing
     - VDDA, nA (at most 200)
     - 94.90
     - 57.60
     - 46.38
     - 110.9
     - 70.48
     - 85.26
     - 75.81
     - 72.49
   * - level shifters
     - sequencing
     - across the piezo, mV (at most 100)
     - 0.366
     - 0.217
     - 0.213
     - 0.377
     - 0.436
     - 0.236
     - 0.363
     - 0.18
   * - level shifters
     - sequencing
     - ATEST, mV (at most 10)
     - 1.1
     - 1.6
     - 0.734
     - 2.04
     - 1.12
     - 2
     - 1.07
     - 0.981
   * - bridge clamp
     - powerdown
     - VDDA, nA (at most 200)
     - 1.17
     - 8.76
     - 0.787
     - 13.51
     - 1.19
     - 19.01
     - 1.19
     - 1.62
   * - bridge clamp
     - powerdown
     - lowest output, mV (at least -200)
     - 1.11
     - 0.587
     - 0.541
     - 1.15
     - 1.01
     - 0.593
     - 1.01
     - 0.741
   * - bridge clamp
     - powerdown
     - start-up branch, nA (at most 10)
     - 0.00066
     - 0.541
     - 0.018
     - 0.783
     - 5.2e-05
     - 0.151
     - 4.37
     - 0.0945
   * - channel
     - function
     - output error, mV (at most 125)
     - 7.56
     - 13.98
     - 10.47
     - 11.32
     - 14.65
     - 14.56
     - 8.17
     - 10.15
   * - channel
     - wakeup
     - settling, ms (at most 10)
     - 2.31
     - 2.13
     - 1.86
     - 3.25
     - 3.21
     - 2.75
     - 2.03
     - 1.79
   * - channel
     - wakeup
     - lowest output, mV (at least -600)
     - -0.127
     - -0.134
     - -0.144
     - -0.151
     - -0.25
     - -0.217
     - -0.11
     - -0.0515
   * - channel
     - wakeup
     - overshoot, mV (at most 100)
     - 7.33
     - 6.69
     - 1.86
     - 6.36
     - 2.49
     - 7.5
     - 20.16
     - 22.56
   * - channel
     - startup
     - lowest output in the dip, mV (at least -600)
     - -1.01
     - 0.154
     - 1.94
     - 0.0196
     - 0.00017
     - 0.142
     - -26.20
     - 0.162

