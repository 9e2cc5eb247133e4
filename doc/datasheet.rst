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

SCL and SDA pass through the same two synchronizer stages on the system clock and a vote of the last
three samples, so both lines see the same latency and a spike of up to 50 ns never counts. An SDA edge
is a START or STOP only if SCL is high before it and still high one clock after it, so neither a
master's data nor the target's own SDA release can read as one. The target takes each data bit as
SCL falls, from samples taken while SCL was high. With the system clock anywhere from 3.6 MHz to
4.4 MHz and at any phase against SCL, the interface meets these characteristics of the I2C-bus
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
     - 50 ns
     - 50 ns
   * - START setup and hold, STOP setup, at least
     - 4.7 us, 4.0 us, 4.0 us
     - 0.6 us
   * - Bus free time between STOP and START, at least
     - 4.7 us
     - 1.3 us

The logic testbench checks these limits at 3.6, 4.0 and 4.4 MHz with four clock phases each, and
places single spikes at 5% to 95% of the SCL low and high phases. A spike less than one system clock
before an edge of the same line can move that edge one clock earlier.

Clock stretching
~~~~~~~~~~~~~~~~

The target changes SDA three to four system clocks after SCL falls, and a released SDA is then valid
up to 1.5 us after SCL falls, later than Fast-mode's 0.9 us. Whenever the target changes SDA (its
acknowledge, a read bit, or the release after either), it holds SCL low through ``scl_oe`` until its
own filter has seen SDA at the new level, and one clock more. Where another device holds SDA low, it
releases SCL after eight clocks (1.8 us to 2.2 us). SDA is then set up at least 100 ns (250 ns at
100 kHz) before the target releases SCL, which is the rule of the I2C-bus specification for a
target that stretches the clock. Your master must support clock stretching at 400 kHz. At 100 kHz
the stretch ends within 3.4 us of SCL falling, before a master's 4.7 us low phase, and SDA is valid
within 2.6 us of SCL falling (3.45 us allowed).

Idle current
~~~~~~~~~~~~

The system clock must run all the time, but the interface clocks its own logic only while the bus is
busy. A flip-flop clocked by SDA falling captures a START, two flip-flops on the system clock
synchronize it, and it opens a clock gate (sky130_fd_sc_hd__dlclkp_1) within three clocks, early
enough for the first address bit at 400 kHz. The synchronizers, filters and registers run from the
gated clock from the START until the STOP, and while TPRE counts its 100 us. With the bus idle, only
the two wake-up flip-flops and the clock gate see the clock, and the routed interface draws 0.78 uW
(0.43 uA) from the 1.8 V logic supply at tt, including the load on its clock input, against 1 uA.
A spike on SDA while SCL is high wakes the interface for a few clocks, after which it stops again.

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
``signoff run`` that CI made on a clean clone of commit 7d56031, and "curves" means the tt runs of
``make curves`` (no mismatch).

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
     - -0.5057 V, +1.9937 V
     -
     - transfer, curves, schematic and extracted ladder
   * - Settled output error at codes 00 33 80 CC FF
     - 125 mV
     - 6.19 mV
     - 13.96 mV (fast)
     - function, sign-off
   * - INL, endpoint fit, 256 codes, with mismatch
     - 1 LSB
     - 0.029 LSB (no mismatch)
     - 0.30 LSB (slow)
     - transfer, sign-off
   * - DNL, with mismatch (stretch)
     - 0.3 LSB
     - 0.038 LSB (no mismatch)
     - 0.20 LSB (slow)
     - transfer, sign-off
   * - Gain error, endpoint, bandgap included
     - +/-4%
     - -0.025% (no mismatch)
     - -1.49% (fast)
     - transfer, sign-off
   * - Supply current, 3.6 V, 27 C, code 80
     - 25 uA
     - 12.18 uA
     -
     - supply, sign-off
   * - Power-down current, 4.5 V, 85 C, fast
     - 200 nA
     -
     - 14.9 nA (fast)
     - powerdown, sign-off
   * - Wake-up, PD edge to 0.5 LSB of code FF, 1 nF and 10 nF
     - 10 ms
     - 3.8 ms (1 nF), 3.95 ms (10 nF) at 3.6 V (model testbench)
     - 5.37 ms (slow, 10 nF, 4.5 V)
     - wakeup, sign-off
   * - Reverse drive from the PD edge, code FF (project row)
     - -0.60 V
     -
     - -2.4 uV (tt, 1 nF, 4.5 V)
     - wakeup, sign-off
   * - Beyond the span from 0 V to the settled output from the PD edge, codes 40, 80 and FF, 10 nF (project rows)
     - 0.10 V
     -
     - 0.065 V (fast, code 40)
     - wakeup, sign-off
   * - Supply events with PD low: beyond the span, lowest OUTP - OUTN, lowest output, above VDDA, recovery (project rows)
     - 0.10 V, -0.60 V, -0.2 V, 0.2 V, 10 ms
     -
     - 0.068 V, -0.574 V, -0.101 V, 0.027 V, 4.22 ms
     - supply_events, sign-off
   * - ATEST against the node, 200 us after selection, 100 pF
     - 1 mV
     - 0.13 mV (VDAC)
     - 0.13 mV (tt)
     - atest, sign-off
   * - Bandgap start-up, enable, slow ramp and supply dip
     - 2 ms
     -
     - 0.253 ms (slow)
     - startup, sign-off
   * - Phase margin, bandgap, refbuf, vgamp, drivers
     - 45 deg
     -
     - 111.0, 76.9, 69.7, 80.2 deg
     - loop testbenches, sign-off
   * - Bandgap drift, -40 C to 85 C (stretch)
     - 40 ppm/C
     -
     - 18.6 ppm/C (slow)
     - bandgap_tc, sign-off, schematic
   * - Model against transistors, 16 codes
     - 5 mV
     - 0.67 mV
     - 0.89 mV (slow)
     - model, sign-off, model and schematic
   * - Model INL and gain error, 256 codes
     - 1 LSB, +/-4%
     - 0.014 LSB, -0.035%
     - 0.019 LSB (slow), -0.35% (fast)
     - model, sign-off, model
   * - Model's wake-up against the transistors', 1 nF and 10 nF (project rows)
     - 10%
     - 0.13% (1 nF), 0.60% (10 nF)
     - 0.60% (tt, 10 nF)
     - model, sign-off, model and schematic
   * - Register interface testbench
     - 0 failures
     - 0
     -
     - logic_bench, sign-off, logic
   * - SDA valid after SCL falls, 100 kHz, 1 us rise, clock 3.6 MHz to 4.4 MHz
     - 3.45 us
     -
     - 2.53 us
     - logic_bench, sign-off, logic
   * - Outputs unknown after reset
     - 0
     - 0
     -
     - logic_reset, sign-off, logic
   * - Stock flow: violations, setup and hold slack with 5% derate
     - 0, 0 ns, 0 ns
     - 0, 196.5 ns, 0.163 ns
     -
     - flow, sign-off, sky130_fd_sc_hd
   * - Register interface idle current, logic supply, tt 1.8 V, routed with parasitics (project row)
     - 1.0 uA
     - 0.435 uA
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
drivers are then enabled while the short stays closed for about 1 ms more, and the shorted pair
rises to the level of the stronger driver. When the short opens, only the other output moves, and the differential output goes from 0 V to its settled value,
passing it by at most 0.065 V (code 40 into 10 nF, fast corner) and by less than 2 mV at code FF.
Into 1 nF at code 40 it passes it by up to 0.09 V at tt and 0.103 V at the fast corner, more than
the 0.10 V that the rest of the range keeps. The output settles to 0.5 LSB within 5.4 ms of clearing PD at
every corner and supply end, against 10 ms. Write the code before you clear PD, so that the output
moves only once.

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
rails through a supply step, and the piezo keeps at most the charge that the short has not yet
removed. The table gives the worst figures of the supply_events testbench over the tt, slow and
fast corners, from the whole sign-off run that CI made on a clean clone of commit 7d56031. The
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
     - 0.068 V (fast)
     - -0.574 V (fast)
     - -0.056 V (fast)
     - 0 V
     - 3.3 ms (slow)
   * - 2
     - 80, 1 nF
     - 1 ms
     - brown-out to 1.8 V for 5 ms
     - 0.4 mV (tt)
     - -0.4 mV (tt)
     - -0.076 V (fast)
     - 0 V
     - 3.5 ms (slow)
   * - 3
     - FF, 10 nF
     - 10 us
     - dip to 1.5 V for 50 us, 10 us edges
     - 0 V
     - 0 V
     - -0.083 V (fast)
     - 0.027 V (slow)
     - 4.2 ms (slow)
   * - 4
     - FF, 1 nF
     - 1 ms
     - dip to 1.5 V for 50 us, 10 us edges
     - 0 V
     - 0 V
     - -0.101 V (fast)
     - 0 V
     - 4.0 ms (slow)

The limits are 0.10 V beyond the span, -0.60 V, -0.2 V, 0.2 V above VDDA and 10 ms.
``make supply_matrix`` runs both events at codes 00, 40, 80 and FF, both piezos and both ramps at the
three corners (96 cases, outside CI). It was run in full on the hold without its start-up filter,
where two cases fell outside these limits: code 40 into 1 nF at the fast corner passed its settled
value by 0.102 V to 0.103 V after each event, and code FF into 10 nF at the slow corner was held a
second time by a start-up pulse after a 10 us ramp and a brown-out and did not recover within the
run. It was not run in full again on this circuit. Four of its cases were run again on it: code FF
into 10 nF at slow after a 10 us ramp and a brown-out now recovers in 4.2 ms, code 80 into 10 nF at
slow after a 1 ms ramp in 3.6 ms, code 00 into 1 nF at tt after a 1 ms ramp reaches -0.511 V, and
code 40 into 1 nF at fast after a 10 us ramp still passes its settled value by 0.102 V. The same
case at wake-up reads 0.103 V. Into 10 nF code 40 stays within 0.065 V.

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
VREFL and each driver's closed-loop gain and offset. After the enable edge it holds the bridge
shorted until the clamp's release, and the bridge then slews and settles with one time constant
into the piezo. It also models power-down and the ATEST precharge. Its built-in parameters are the tt
figures. The ``model`` testbench measures them on the blocks at any corner and writes a file that you
pass with ``+model_params=FILE``.

Set the piezo's capacitance in nF with the module parameter ``PIEZO_NF`` (10 by default), a line
``piezo_nf = 1.0`` in the parameter file or ``+piezo_nf=1.0``. The plusarg overrides the file, and the
file overrides the module parameter. The slew and the time constant are measured at 1 nF and 10 nF.
The model takes the inverse of the slew and the time constant as straight lines in the capacitance
through those two loads, so the slew falls as the drivers' current charges a larger piezo. It stops
with an error at a load where either line is not positive.

Each time constant is the one with which the model's bridge, after its slew, comes within 0.5 LSB of
code FF as late after the clamp's release as the drivers do in their own block run. That run replays
VCM, VREFL, VDAC and IOUT from the references run and contains the real hold, clamp and output floor,
so it releases the drivers and then the clamp as the channel does. The model's wake-up delay runs
from the enable edge to the clamp's release in the references run. The model's wake-up therefore
includes the drivers' slow tail after a large step and the references' arrival after the release. A one-code step in the model settles
with the same time constant, which is longer than the drivers' small-signal one (0.28 ms against
0.25 ms at tt into 10 nF).

The testbench compares the model's wake-up time (enable edge to within 0.5 LSB of code FF) with the
channel's on transistors at each corner's own supply. The figures below come from the whole sign-off
run that CI made on a clean clone of commit 7d56031:

====== ===== =========== ================= ==========
Corner Piezo Model (ms)  Transistors (ms)  Difference
====== ===== =========== ================= ==========
tt     1 nF  3.807       3.802             +0.1%
tt     10 nF 3.930       3.954             -0.6%
slow   1 nF  4.608       4.581             +0.6%
slow   10 nF 4.625       4.639             -0.3%
fast   1 nF  3.020       3.018             +0.05%
fast   10 nF 3.224       3.227             -0.1%
====== ===== =========== ================= ==========

Both wake-ups end with an overshoot or undershoot of a few millivolts that decays over about 0.5 ms,
and whether its peak passes 0.5 LSB moves the end of the wake-up by a few tenths of a millisecond.
The model has no such tail. Its time constants reproduce the tail's effect at 1 nF and 10 nF only,
so between those loads the transistors' wake-up can differ from the model's by that much.
