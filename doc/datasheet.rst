jonpzdrv datasheet
==================

jonpzdrv is a micropower 8-bit piezo positioning driver for SKY130. It holds a small multilayer piezo
actuator at a programmed position between two bridge outputs, draws about 12 uA from an analog supply
of 3.0 V to 4.5 V, and works from -40 C to 85 C. It has its own bandgap and references, so you need
to supply only VDDA, the 1.8 V logic supply and the code. A serial register interface at 7-bit
address 49 hex holds the code, the power-down bit and a test register that routes VBG, VREFL or VDAC
to the ATEST pin for a production tester.

The differential output is

   OUTP - OUTN = -0.50 V + 2.50 V x CODE / 255

so code 00 gives -0.50 V, code FF gives +2.00 V and 1 LSB is 9.80 mV. Every voltage that sets the
transfer is VBG times a ratio of like resistors, and nothing is trimmed.

Block diagram
-------------

::

    VDDA 3.0-4.5 V, VSSA
    +----------+ VBG  +----------+ VCM, low impedance
    | bandgap  |----->| refbuf   |------+-------------+------------- to drv N (+), Rg_p
    | start-up |      | divider  |      | dump bus    | (+)
    +----------+      +----------+      |             v
      | bias currents     | VREFL       |   IOUT  +-------+  VDAC (+) +-------+ OUTP
      | to refbuf, vgamp, v             v  ------>| vgamp |-----+---->| drv P |----+
      | drivers, hold +--------------------------+ +-------+    |     +-------+    |
      | and follower  | R-2R ladder, switches, Rf|              | Ri_n           piezo
      v               +--------------------------+              |     +-------+    |
    CODE[7:0] -> level shifters -> switch gates                 +---->| drv N |----+
    PD, TPRE, TSEL[1:0] -> level shifters                 VCM (+) --->|       | OUTN
                                                                      +-------+
    SCL, SDA -> register interface (4 MHz system clock) -> CODE, PD, TPRE, TSEL
    atest_mux: VBG, VREFL or VDAC to ATEST, precharge follower while TPRE is high

The bandgap feeds the reference buffer, which drives VCM at 1.25 V and the ladder reference VREFL
0.502 V below it. The R-2R ladder steers a constant 2 uA from VCM into VREFL either into IOUT, which
the virtual-ground amplifier (vgamp) holds at VCM, or onto the VCM dump bus. drv P amplifies VDAC by
2.5 about VCM, and drv N inverts it about VCM with an offset of VCM - VREFL. A hold keeps both drivers
off and shorts the bridge until the references are up, so the piezo never sees reverse drive at
wake-up or after a supply dip.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 60

   * - Pin
     - Direction
     - Domain
     - Description
   * - VDDA, VSSA
     - supply
     - 3.0 V to 4.5 V
     - Analog supply and ground
   * - VDD_LOGIC
     - supply
     - 1.8 V
     - Logic supply of the register interface and the low side of the level shifters
   * - CODE[7:0]
     - in
     - 1.8 V
     - Position code, from the CODE register
   * - PD
     - in
     - 1.8 V
     - Power-down, active high, set by reset
   * - TPRE
     - in
     - 1.8 V
     - ATEST precharge phase, from the register interface
   * - TSEL[1:0]
     - in
     - 1.8 V
     - ATEST select: 00 none, 01 VBG, 10 VREFL, 11 VDAC
   * - OUTP, OUTN
     - out
     - VDDA
     - Bridge outputs, the piezo connects between them
   * - ATEST
     - out
     - VDDA
     - Analog test pin
   * - SCL, SDA
     - in, open drain
     - 1.8 V
     - Serial register interface; SDA is driven low only
   * - SCL_OE
     - out
     - 1.8 V
     - Open-drain enable of SCL (``scl_oe``). While it is high, the pad holds SCL low to stretch the clock

The analog channel's inputs CODE, PD, TPRE and TSEL come from the register interface
(``rtl/jonpzdrv_regs.sv``), which you place in the chip's 1.8 V logic and clock from the 4 MHz system
clock.

Register interface
------------------

The target answers at 7-bit address 49 hex and ignores every other address. A write sends the
register address and then data bytes, and a read returns the register at the current address. The
address moves on by one after every data byte, in both directions. A byte takes effect only after its
eighth bit, so a START or STOP in the middle of a byte returns the target to idle and changes nothing.
A register address outside the map is not acknowledged, and the target then ignores the bus,
repeated STARTs included, until the next STOP.

.. list-table::
   :header-rows: 1
   :widths: 10 12 8 16 54

   * - Address
     - Register
     - Reset
     - Access
     - Contents
   * - 00
     - CODE
     - 00
     - read/write
     - Position code
   * - 01
     - CONTROL
     - 01
     - read/write
     - Bit 0 is PD. The channel is powered down after reset.
   * - 0E
     - KEY
     - 00
     - write
     - Writing A5 arms exactly the next register write, which must be TEST. Reads 00.
   * - 0F
     - TEST
     - 00
     - read, write once armed
     - Bits 1:0 are TSEL. A write without KEY is acknowledged and ignored.

The next data byte written after KEY spends the arm, whatever its register. The arm survives only
the end of the transfer that wrote KEY, by a STOP or a repeated START at a byte boundary, so you can
write TEST in the same frame, in the next frame or after a repeated START. Any other transfer
disarms KEY: a read, a write to another register or to another device, a transfer that writes only
the register address, and a transfer whose byte a START or STOP cuts.

Bus timing
~~~~~~~~~~

SCL and SDA are sampled on both edges of the system clock, 114 ns to 139 ns apart at 4.4 MHz and
3.6 MHz, and each sample is voted with the two before it, so both lines see the same latency and a
spike of up to 50 ns is sampled at most once and never counts. Counting the samples from SCL's voted
rise to SDA's voted edge, a data bit gives at most one and a START or STOP at least three, even with a
spike next to either. An SDA edge is therefore a START or STOP only if SCL was high on the two samples
before it and is still high on the next clock's first sample, so neither a master's data nor the
target's own SDA release can read as one. The target takes each data bit as SCL falls, from the SDA
vote two or three samples earlier. With the system clock anywhere from 3.6 MHz to 4.4 MHz and at any
phase against SCL, the interface meets these characteristics of the I2C-bus
specification (Standard-mode and Fast-mode) at its pins:

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Parameter
     - Standard-mode
     - Fast-mode
   * - SCL clock frequency, at most
     - 100 kHz
     - 400 kHz
   * - Data setup, at least
     - 250 ns
     - 100 ns
   * - Data hold, at least
     - 0 ns
     - 0 ns
   * - SCL low and high, at least
     - 4.7 us, 4.0 us
     - 1.3 us, 0.6 us
   * - Rise time of SCL and SDA, at most
     - 1 us
     - 300 ns
   * - Spikes suppressed on SCL and SDA
     - 50 ns, except a spike on SDA on an idle bus just before a START (see Idle current)
     - 50 ns, except a spike on SDA on an idle bus just before a START (see Idle current)
   * - START setup and hold, STOP setup, at least
     - 4.7 us, 4.0 us, 4.0 us
     - 0.6 us
   * - Bus free time between STOP and START, at least
     - 4.7 us
     - 1.3 us

The logic testbench checks these limits at 3.6, 4.0 and 4.4 MHz with four clock phases each. It
places single spikes at 5% to 95% of the SCL low and high phases, and at ten offsets in each clock of
a CODE byte written with 100 ns of setup (on SCL in its low phase and on SDA in SCL's high phase), and
next to repeated STARTs and STOPs at 0.6 us. A spike may move the voted edge of its own line by one
sample.

Clock stretching
~~~~~~~~~~~~~~~~

The target changes SDA three to four system clocks after SCL falls, and a released SDA is then valid
up to 1.2 us after SCL falls at 400 kHz, later than Fast-mode's 0.9 us. Whenever the target changes SDA (its
acknowledge, a read bit, or the release after either), it holds SCL low through ``scl_oe`` until its
own filter has shown SDA at the new level on three clocks in a row. Where another device holds SDA low, it
releases SCL after eight clocks (1.8 us to 2.2 us). SDA is then set up at least 100 ns (250 ns at
100 kHz) before the target releases SCL, which is the rule of the I2C-bus specification for a
target that stretches the clock. Your master must support clock stretching at 400 kHz. At 100 kHz
the stretch ends within 3.4 us of SCL falling, before a master's 4.7 us low phase, and SDA is valid
within 2.6 us of SCL falling (3.45 us allowed).

Idle current
~~~~~~~~~~~~

The system clock must run all the time, but the interface clocks its own logic only while the bus
carries a transfer to it. A flip-flop clocked by SDA falling captures a START, two flip-flops on the
system clock synchronize it, and it opens a clock gate (sky130_fd_sc_hd__dlclkp_1) within three
clocks, early enough for the first address bit at 400 kHz. On the first gated clock every
synchronizer and filter stage is loaded from the pins. A second flip-flop, clocked by SDA rising,
records a STOP, so a wake-up that comes with a STOP or with a spike on SDA is dropped on the next
clock. A START that follows such a spike closely is missed too, so the target does not
acknowledge that transfer, and your master must repeat it. The logic runs from the gated clock until the STOP, and while TPRE counts its 100 us. From the
first address bit that differs from 49 hex the target ignores the bus, and once TPRE is idle its clock
stops again until the next START or repeated START.

With the bus idle, only the two wake-up flip-flops and the clock gate see the system clock. The routed interface (87 registers) draws 0.74 uW (0.41 uA) from the 1.8 V logic supply at
tt with the bus idle, including the load on its clock input, against 1 uA, and 7.0 uW (3.9 uA)
through back-to-back writes to address 48 hex at 400 kHz, against 5 uA. A spike on SCL that overlaps
another device's SDA fall while the clock is stopped can wake the target into a false START. The
target then follows the bus as from a START, which the logic testbench does not cover.

Reading a node on ATEST
~~~~~~~~~~~~~~~~~~~~~~~

To connect a node, write A5 to KEY and then the node's select code to TEST, in one frame or two. The
interface raises TPRE together with the new TSEL. While TPRE is high, every output gate stays open
and a precharge follower drives ATEST to within a few millivolts of the chosen node. TPRE falls
100 us (400 system clocks) later and closes the node's gate. Measure ATEST 200 us after the write or
later. To release ATEST, write A5 to KEY and then 00 to TEST: every gate opens at once and TPRE stays
low.

Electrical characteristics
--------------------------

The table gives each row of the specification with its limit, the figure at the typical corner and
the worst figure over the corners. Every figure comes from a transistor-level simulation in ngspice,
with every analog block simulated from its schematic and the R-2R ladder with its switches and Rf
from its extracted layout, except the rows marked as model, logic or flow. The corners are tt
(3.6 V, 27 C), slow (ss, 3.0 V, -40 C, resistors and capacitors high) and fast (ff, 4.5 V, 85 C,
low). Rows with mismatch use 10 fixed-seed samples at each corner. "Sign-off" means the whole
``signoff run`` that CI made on a clean clone of commit f409fcf, and "curves" means the tt runs of
``make curves`` (no mismatch) on the same circuit.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 24 20

   * - Parameter
     - Limit
     - Typical (tt)
     - Worst, and where
     - Run, source
   * - Resolution
     - 8 bits
     - 9.80 mV a code
     -
     - by design
   * - Output, code 00 and code FF
     - -0.50 V, +2.00 V
     - -0.5057 V, +1.9934 V
     -
     - transfer, curves, schematic and extracted ladder
   * - Settled output error at codes 00 33 80 CC FF
     - 125 mV
     - 6.33 mV
     - 13.09 mV (fast)
     - function, sign-off
   * - INL, endpoint fit, 256 codes, with mismatch
     - 1 LSB
     - 0.038 LSB (no mismatch)
     - 0.28 LSB (slow)
     - transfer, sign-off
   * - DNL, with mismatch (stretch)
     - 0.3 LSB
     - 0.039 LSB (no mismatch)
     - 0.19 LSB (fast)
     - transfer, sign-off
   * - Gain error, endpoint, bandgap included
     - +/-4%
     - -0.034% (no mismatch)
     - -1.32% (fast)
     - transfer, sign-off
   * - Supply current, 3.6 V, 27 C, code 80
     - 25 uA
     - 12.10 uA
     -
     - supply, sign-off
   * - Power-down current, 4.5 V, 85 C, fast
     - 200 nA
     -
     - 15.0 nA (fast)
     - powerdown, sign-off
   * - Wake-up, PD edge to 0.5 LSB of code FF, 1 nF and 10 nF
     - 10 ms
     - 2.85 ms (1 nF), 3.52 ms (10 nF) at 3.6 V (curves)
     - 4.39 ms (slow, 10 nF, 4.5 V)
     - wakeup, sign-off
   * - Reverse drive from the PD edge, code FF (project row)
     - -0.60 V
     -
     - -2.6 uV (slow, 1 nF, 4.5 V)
     - wakeup, sign-off
   * - Beyond the span from 0 V to the settled output from the PD edge: code FF at both loads, codes 40 and 80 into 10 nF, codes 20 and 40 into 1 nF (project rows)
     - 0.10 V
     -
     - 0.049 V (fast, code FF, 10 nF, 3.0 V); 0.044 V (fast, code 80, 10 nF); 0.04 mV (slow, 1 nF)
     - wakeup, sign-off
   * - Supply events with PD low: beyond the span, lowest OUTP - OUTN, lowest output, above VDDA, recovery (project rows)
     - 0.10 V, -0.60 V, -0.2 V, 0.2 V, 10 ms
     -
     - 0.053 V, -0.559 V, -0.056 V, 0.033 V, 3.74 ms
     - supply_events, sign-off
   * - Supply rejection at OUTP - OUTN, 10 Hz to 100 kHz, codes 00 and FF, 10 nF (project row)
     - 30 dB
     - 35.2 dB (1 kHz, code 00)
     - 34.7 dB (slow, 794 Hz, code FF)
     - psrr, sign-off
   * - OUTP - OUTN with 100 mVpp on VDDA at the worst frequency (project row)
     - 3.2 mVpp
     - 1.73 mVpp
     - 1.82 mVpp (slow)
     - psrr, sign-off
   * - VBG's own supply rejection, 10 Hz to 100 kHz
     -
     - 39.1 dB (100 kHz)
     - 38.7 dB (slow, 100 kHz)
     - psrr, sign-off
   * - Output noise, OUTP - OUTN, 0.1 Hz to 100 kHz, code FF, 10 nF
     -
     - 0.52 mV rms
     - 0.52 mV rms (slow)
     - psrr, sign-off
   * - VDDA step of 0.5 V in 10 us inside 3.0 V to 4.5 V, code 80, 10 nF: error against the settled output, holds (project rows)
     - 19.6 mV, 0
     - 6.4 mV, 0
     - 9.1 mV (slow), 0
     - supply_steps, sign-off
   * - ATEST against the node, 200 us after selection, 100 pF
     - 1 mV
     - 0.23 mV (VDAC)
     - 0.34 mV (slow)
     - atest, sign-off
   * - Bandgap start-up, enable, slow ramp and supply dip
     - 2 ms
     - 0.29 ms
     - 0.72 ms (slow, enable)
     - startup, sign-off
   * - Phase margin, bandgap, refbuf, vgamp, drivers
     - 45 deg
     - 82.5, 76.3, 85.2, 82.0 deg
     - 74.2, 74.0, 81.2, 79.5 deg (fast)
     - loop testbenches, sign-off
   * - Bandgap drift, -40 C to 85 C (stretch)
     - 40 ppm/C
     - 18.2 ppm/C
     - 18.6 ppm/C (slow)
     - bandgap_tc, sign-off, schematic
   * - Model against transistors, 16 codes
     - 5 mV
     - 0.52 mV
     - 0.56 mV (fast)
     - model, sign-off, model and schematic
   * - Model INL and gain error, 256 codes
     - 1 LSB, +/-4%
     - 0.014 LSB, -0.051%
     - 0.018 LSB (slow), -0.31% (fast)
     - model, sign-off, model
   * - Model's wake-up against the transistors', code FF at 1 nF and 10 nF, and codes 00, 40 and FF at both loads (project rows)
     - 10%
     - 1.75% (1 nF), 0.71% (10 nF), 6.26% (code 40, 10 nF)
     - 6.26% (tt, code 40, 10 nF)
     - model_dynamics, sign-off, model and schematic
   * - Model's overshoot and dip recovery against the transistors' (project rows)
     - 20 mV, 10%
     - 1.10 mV, 1.41%
     - 1.38 mV (fast), 1.41% (tt)
     - model_dynamics, sign-off, model and schematic
   * - Register interface testbench
     - 0 failures
     - 0
     -
     - logic_bench, sign-off, logic
   * - SDA valid after SCL falls, 100 kHz, 1 us rise, clock 3.6 MHz to 4.4 MHz
     - 3.45 us
     -
     - 2.25 us
     - logic_bench, sign-off, logic
   * - Outputs unknown after reset
     - 0
     - 0
     -
     - logic_reset, sign-off, logic
   * - Stock flow: violations, setup and hold slack with 5% derate
     - 0, 0 ns, 0 ns
     - 0, 72.1 ns, 0.166 ns
     -
     - flow, sign-off, sky130_fd_sc_hd
   * - Register interface current, logic supply, tt 1.8 V, routed with parasitics: bus idle, and another device's writes at 400 kHz (project rows)
     - 1.0 uA, 5.0 uA
     - 0.411 uA, 3.90 uA
     -
     - flow, sign-off, sky130_fd_sc_hd

The drivers' input offset (a sigma of 2 mV to 3.5 mV) sets most of a single part's output offset.
In one of the tt mismatch samples it moved the output at code 00 by 40 mV. The endpoint fit of INL
and gain error removes this offset, so those rows do not show it.

Typical curves
--------------

Every curve below is drawn by ``make curves`` from runs of the channel's testbenches at tt without
mismatch, with the ladder simulated from its extracted layout.

.. figure:: curves/transfer.png

   Differential output and INL against code (transfer testbench, 10 nF).

.. figure:: curves/wakeup.png

   Differential output from the PD edge at code FF into 1 nF and 10 nF (wakeup testbench, 3.6 V).

.. figure:: curves/supply.png

   VDDA current at code 80 against VDDA at 27 C and against temperature at 3.6 V (supply testbench).

.. figure:: curves/atest.png

   ATEST and the selected node while VBG, VREFL and VDAC are selected in turn into 100 pF (atest
   testbench).

.. figure:: ladder_layout.png

   The R-2R ladder with its switches, dummies and Rf, drawn by ``layout/ladder.tcl``
   (205 um x 352 um).

Application notes
-----------------

Piezo range
~~~~~~~~~~~

The channel drives a piezo of 1 nF to 10 nF between OUTP and OUTN. The outputs stay between about
VCM - 0.75 V and VCM + 1.25 V. At the slow corner and VDDA = 3.0 V, with VBG moved 4% up or down,
both outputs keep at least 0.39 V from either rail at codes 00 and FF (swing testbench), so the
full range holds at the lowest supply. Code 00 puts -0.50 V across
the piezo. If your actuator tolerates no reverse field at all, keep the code at 33 or above, which
gives 0 V or more.

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

Reset sets PD, and the channel then draws about 15 nA at 4.5 V and 85 C. On entry to power-down the
drivers turn off and a switch across OUTP and OUTN discharges the piezo near the common mode before a
weak pull-down takes both outputs to VSSA, so no output goes below VSSA.

When you clear PD, the bandgap starts within 0.25 ms. The bridge stays held, with the drivers off
and the outputs shorted and tied to VCM, until VDDA is above its operating minimum, the references
are up and the virtual-ground amplifier regulates, so that VDAC stands at the programmed code. The
drivers are then enabled while the short stays closed for about 1 ms more, at a sixth of their
class-AB sink limit, so that the current they pass through the short stays small, and the shorted
pair rises to the level of the stronger driver. The full limit returns a few microseconds before the
short opens. When it opens, only the other output moves, and the differential output goes from 0 V
to its settled value, passing it by less than the 0.10 V of the span rule at the codes that the
wakeup testbench runs at every corner: 20 and 40 into 1 nF, 40 and 80 into 10 nF, and FF into both
at 3.0 V and 4.5 V (the worst figures are in the table above). The output settles to 0.5 LSB within
10 ms of clearing PD at every corner and supply end. Write the code before you clear PD, so that the
output moves only once.

Supply sequencing
~~~~~~~~~~~~~~~~~

VDDA and VDD_LOGIC can come up in either order. While VDD_LOGIC is absent or late, every level
shifter holds its power-up state: the channel stays powered down, the test mux stays open, VDDA draws
less than 100 nA and the piezo sees less than 1 mV.

With PD already low, the channel can also see VDDA rise from 0 V, fall in a dip or sit in a
brown-out. The bridge is held whenever VDDA is below about 2.8 V on a rising supply or 2.7 V on a
falling one, judged against VBG, and the hold follows a supply fall within about 0.5 us. After the
supply returns, the bridge is released as at wake-up, once the references are back and the
virtual-ground amplifier regulates again. While the bridge is held, the outputs are shorted through
about 60 ohm and each is floored at VSSA by a follower from VDDA, so both stay within 0.2 V of the
rails through the events in the table below. A faster or deeper fall, such as VDDA to 0 V in 10 us
or to 1.0 V in 1 us, can take an output more than 0.2 V past a rail through its junctions until the
piezo's charge has drained. The piezo keeps at most the charge that the short has not yet
removed. The table gives the worst figures of the supply_events testbench over the tt, slow and
fast corners, from the whole sign-off run that CI made on a clean clone of commit f409fcf. The
differential output is judged against the span from 0 V to its settled value, and the recovery runs
from VDDA back within 1% of its level to the output within 0.5 LSB of its settled value.

.. list-table::
   :header-rows: 1
   :widths: 8 14 10 22 12 12 12 12 12

   * - Case
     - Code, piezo
     - VDDA ramp
     - Event
     - Beyond the span
     - Lowest OUTP - OUTN
     - Lowest output
     - Highest output above VDDA
     - Recovery
   * - 1
     - 00, 10 nF
     - 10 us
     - brown-out to 1.8 V for 5 ms
     - 0.053 V (fast)
     - -0.559 V (fast)
     - -0.056 V (slow)
     - 0 V
     - 2.5 ms (slow)
   * - 2
     - 80, 1 nF
     - 1 ms
     - brown-out to 1.8 V for 5 ms
     - 0.3 mV (slow)
     - -0.3 mV (slow)
     - -0.040 V (fast)
     - 0 V
     - 2.7 ms (slow)
   * - 3
     - FF, 10 nF
     - 10 us
     - dip to 1.5 V for 50 us, 10 us edges
     - 0.044 V (fast)
     - -0.1 mV (slow)
     - -0.048 V (fast)
     - 0.033 V (slow)
     - 3.7 ms (slow)
   * - 4
     - FF, 1 nF
     - 1 ms
     - dip to 1.5 V for 50 us, 10 us edges
     - 0.6 mV (tt)
     - -0.6 mV (tt)
     - -0.055 V (fast)
     - 0.015 V (slow)
     - 3.2 ms (slow)

The limits are 0.10 V beyond the span, -0.60 V, -0.2 V, 0.2 V above VDDA and 10 ms.
``make supply_matrix`` runs both events at codes 00, 40, 80 and FF, both piezos and both ramps at the
three corners (96 cases, outside CI). On this circuit all 96 met every limit: at most 0.053 V beyond
the span (code 00 into 10 nF, fast), the differential output no lower than -0.558 V, the outputs
between -0.079 V and 0.035 V above VDDA, and recovery within 3.4 ms (code FF into 10 nF, slow). Code
40 into 1 nF, which passed its settled value by 0.102 V to 0.103 V on an earlier circuit, now stays
within 0.73 mV of its span after every event at every corner.

Supply ripple and steps
~~~~~~~~~~~~~~~~~~~~~~~

The bandgap's PMOS gates, the reference buffer's output follower and the virtual-ground amplifier's
output device are referred to VDDA or fed from it through high impedance, and the two drivers' loops
cross at the same frequency, so that ripple on VDDA moves both outputs alike. The psrr testbench
sweeps a sine on VDDA from 10 Hz to 1 MHz at codes 00 and FF into 10 nF and confirms the worst point
with 100 mVpp in a transient. From 10 Hz to 100 kHz the differential output rejects it by
34.7 dB at worst (slow, 794 Hz, code FF; 35.2 dB at tt), so 100 mVpp moves OUTP - OUTN by at most
1.82 mVpp (1.73 mVpp at tt); the worst point lies near 1 kHz, where the drivers' loops have lost
most of their gain. VBG rejects 55 dB at 1 kHz at tt and at least 38.7 dB up to 100 kHz at every
corner, where the drivers no longer pass it. The bridge is not held by the
ripple.

A step of VDDA by 0.5 V in 10 us inside 3.0 V to 4.5 V moves the differential output by at most
9.1 mV (slow; 6.4 mV at tt and 4.7 mV at fast) from its settled value at code 80 into 10 nF (supply_steps testbench), and no step inside
the operating range holds the bridge: only a fall below the supply check's 2.7 V does.

The noise of OUTP - OUTN from 0.1 Hz to 100 kHz at code FF into 10 nF reads 0.52 mV rms at tt, slow and fast
(psrr testbench, .noise). The kit gives fully-on nfet_g5v0d10v5 switches a negative thermal noise,
so this total can read a little low.

.. figure:: curves/psrr.png

   Rejection of VDDA ripple at OUTP - OUTN (codes 00 and FF) and at VBG against frequency, tt,
   10 nF (psrr testbench).

Production test with ATEST
~~~~~~~~~~~~~~~~~~~~~~~~~~

A tester can read VBG (1.20 V), VREFL (VCM - 0.502 V) and VDAC (VCM + 0.502 V x CODE / 256) on ATEST
through the KEY and TEST sequence above, with up to 100 pF on the pin. The precharge follower copies
the node before its gate closes, so the tester load does not pull the node or stop the bandgap. Read
ATEST 200 us after the TEST write or later. It then lies within 1 mV of the node. To check the
ladder, step the code with VDAC selected and read VDAC at each code; to check the bridge, read OUTP
and OUTN directly. Release ATEST with a write of 00 to TEST before you return the part to normal
use.

Model for chip simulation
-------------------------

``model/jonpzdrv_channel.sv`` is a real-number SystemVerilog model of the channel with the same pins
(analog ones as ``real``). It computes the transfer from the eight leg currents of the ladder, VCM -
VREFL and each driver's closed-loop gain and offset. It also models power-down, the hold through
supply events and the ATEST precharge. Its built-in parameters are the tt figures. The ``model``
testbench measures the transfer's parameters on the blocks at any corner, and the ``model_dynamics``
testbench the timing and settling, each writing a file that you pass with ``+model_params=FILE``.

After the enable edge the model holds the bridge shorted until the drivers' release, which it reads
at codes 00, 40 and FF and interpolates between them, because vgamp first slews VDAC to the code's
level. The clamp opens a measured delay later. At the opening the bridge moves toward its target at
the rate of the current that the drivers passed through the short, and its rate then lags the loop's
demand (the error over a time constant, limited to the slew). The dump rate, the lag and the time
constant are fitted at codes 00, 40 and FF into 1 nF and 10 nF to the drivers' block runs, in
waveform, in overshoot and in settling to 0.5 LSB, and interpolated between the codes and in the
capacitance. Through a supply event the model holds the bridge while VDDA is below 2.7 V on a fall
or 2.8 V on a rise, shorts the piezo through a resistance fitted to the clamp's discharge in the
dip run (47 ohm at fast to 324 ohm at tt, with the piezo's series resistance), and releases it after
VDDA returns as the hold does, 68 us later at tt, with the clamp opening its delay after that.

Set the piezo's capacitance in nF with the module parameter ``PIEZO_NF`` (10 by default), a line
``piezo_nf = 1.0`` in the parameter file or ``+piezo_nf=1.0``. The plusarg overrides the file, and the
file overrides the module parameter. The model was checked against the transistors at 1 nF and
10 nF. Outside that range it runs with a warning that it extrapolates; at 11 nF it read within 1.4%
of the transistors' wake-up, and at 22 nF 11% to 19% fast.

The ``model_dynamics`` testbench compares the model's wake-up (enable edge to within 0.5 LSB of the
settled output) and overshoot with the channel's on transistors at codes 00, 40 and FF into 1 nF and
10 nF, and its recovery from a 50 us dip of VDDA to 1.5 V at code FF into 10 nF (VDDA back at 99% to
within 0.5 LSB), at each corner's own supply. The figures below come from the whole sign-off run
that CI made on a clean clone of commit f409fcf:

====== ===== ================================= ============= ============= =========================== =================
Corner Piezo Code 00, model / transistors (ms) Code 40 (ms)  Code FF (ms)  Overshoot, worst difference Dip recovery (ms)
====== ===== ================================= ============= ============= =========================== =================
tt     1 nF  2.415 / 2.541                     2.109 / 2.139 2.801 / 2.851 0.0 mV
tt     10 nF 2.534 / 2.612                     2.305 / 2.459 3.395 / 3.419 1.10 mV (FF)                2.954 / 2.913
slow   1 nF  2.986 / 3.075                     2.586 / 2.740 3.490 / 3.541 0.01 mV
slow   10 nF 2.933 / 3.069                     2.702 / 2.846 3.834 / 3.842 1.17 mV (00)                3.258 / 3.234
fast   1 nF  1.867 / 1.883                     1.650 / 1.666 2.175 / 2.201 0.0 mV
fast   10 nF 2.070 / 2.078                     1.874 / 1.876 2.855 / 2.850 1.38 mV (00)                2.680 / 2.700
====== ===== ================================= ============= ============= =========================== =================

The model's wake-up is early by up to 6.3% (code 40 into 10 nF at tt) because the channel releases
its drivers a little later than the references run from which the model takes its release.

The model does not carry an earlier release after a short power-down: on the circuit before the
supply rejection, a channel that woke after 2 ms of power-down released its drivers about 0.12 ms
earlier than from a cold start (0.380 ms against 0.499 ms at code 40, tt), because vgamp's tail node floats at about 0.82 V through
power-down. The parameters that no testbench measures (the references' rise, the power-down
pull-down, the ATEST path, the supply check's exact levels, the references' collapse level in a
deep dip and the logic supply) are listed with their reasons in the model's source.
