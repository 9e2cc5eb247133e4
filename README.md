# jonpzdrv

jonpzdrv is a micropower 8-bit bridge-tied piezo positioning driver for SKY130, built for an industrial
valve-positioner chip that runs from 3.0 V to 4.5 V between -40 C and 85 C. It holds a small multilayer
piezo actuator at a programmed position on at most 25 uA. The channel has its own bandgap, a reference
buffer, an R-2R current ladder into a virtual ground, two class-AB bridge drivers, a test mux that lets a
production tester reach VBG, VREFL and VDAC on one ATEST pin, and level shifters from the 1.8 V logic
supply. Every block is a hand-written ngspice subcircuit on the kit's 5 V devices (g5v0d10v5),
pnp_05v5, res_high_po and MIM capacitors.

The signal path is ratiometric. The ladder takes a constant current from VCM into VREFL, and each leg
steers its share either into IOUT, which vgamp holds at VCM, or onto the VCM dump bus, so every
code-dependent current returns through the low-impedance VCM. VDAC, OUTP and OUTN are VBG times ratios
of like resistors, and the reference divider is built from the ladder's own unit. The bandgap start-up
senses the core current and turns itself off once the core runs, and the ATEST path is precharged by a
follower before its gate closes, so a tester load cannot stop the bandgap. A hold keeps the drivers off
and the bridge shorted and tied to VCM until VDDA is above its operating minimum, the references are up
and vgamp regulates, so the piezo never sees a drive outside its programmed range at wake-up or through
a supply ramp, dip or brown-out with the channel enabled. The hold follows a supply fall within about
0.5 us, and while it holds, a 60 ohm short and a floor on each output keep both outputs within 0.2 V
of the rails through the supply events that the supply_events testbench runs; a faster or deeper fall
of VDDA, such as a drop to 0 V in 10 us, can take an output more than 0.2 V past a rail through its
junctions. The bandgap's PMOS gates are referred to VDDA, VCM comes from a source follower on
VDDA and the two drivers' loops cross together, so ripple on VDDA from 10 Hz to 100 kHz reaches the
piezo at least 30 dB down, and a 0.5 V step of VDDA inside its range moves it by less than 2 LSB.

```
 VDDA 3.0-4.5 V, VSSA
 +----------+ VBG  +----------+ VCM, low impedance
 | bandgap  |----->| refbuf   |------+-------------+------------- to drv N (+), Rg_p
 | start-up |      | divider  |      | dump bus    | (+)
 +----------+      +----------+      |             v
   | bias currents     | VREFL       |   IOUT  +-------+  VDAC (+) +-------+ OUTP
   | to refbuf, vgamp, v             v  ------>| vgamp |-----+---->| drv P |----+
   | drivers, hold +--------------------------+ +-------+    |     +-------+    |
   | and follower  | R-2R ladder, switches, Rf|              | Ri_n           piezo
   v               | (drawn and extracted)    |              |     +-------+    |
 CODE[7:0] -> level shifters -> switch gates                 +---->| drv N |----+
 PD, TPRE, TSEL[1:0] -> level shifters                 VCM (+) --->|       | OUTN
                                                                   +-------+
 bridge_hold: drivers off and clamp closed while PD is high, the start-up is armed,
              VDDA is below 2.8 V rising (2.7 V falling) against VBG, VCM is not yet
              above VBG or IOUT is more than about 10 mV from VCM; the clamp opens
              about 1 ms after the drivers
 bridge_floor: held pair tied to VCM, each output floored at VSSA from VDDA
 gain_network: Rf_p, Rg_p (to VCM), Rf_n, Ri_n, Rs_n (to VREFL)
 bridge_clamp: short across OUTP and OUTN while held, then a weak pull-down
 atest_mux: VBG, VREFL or VDAC to ATEST, precharge follower while TPRE is high
```

The datasheet, `doc/datasheet.rst`, gives the pins, the register map and test sequence, the electrical
characteristics and the typical curves. The register interface (`rtl/jonpzdrv_regs.sv`) is an
I2C-style target at 7-bit address 49 hex on a 3.6 MHz to 4.4 MHz system clock, taken through the
stock OpenROAD flow on sky130_fd_sc_hd. It meets the Standard-mode and Fast-mode timing of the
I2C-bus specification at its pins, suppresses 50 ns spikes on SCL and SDA, and stretches the clock
through an open-drain SCL enable (`scl_oe`) where SDA cannot be valid in time. With the bus idle its
clock is gated off, and a START captured on SDA's falling edge opens the gate, so it draws about
0.4 uA from the logic supply; the clock stops again after another device's address, so such traffic
costs about 4 uA at 400 kHz. It samples both lines on both clock edges, so a 50 ns spike next to a
Fast-mode data bit with 100 ns of setup cannot read as a START or STOP. `model/jonpzdrv_channel.sv` is the channel's real-number model, with
the piezo's capacitance as a parameter.

The R-2R ladder with its switches, dummies and Rf is drawn by `layout/ladder.tcl` from the kit's Magic
device generators: 54 units of two 1.41 um x 289.4 um res_high_po strips in one row, a dummy unit at
each end, Rf at the centre and the upper bits' legs split in common-centroid order about it, with the
switch pairs in a row above the leg ends. It is 205 um x 352 um (72,200 um²) and adds 59 fF of wiring to
IOUT. Every channel testbench simulates the ladder from its extracted layout.

![Ladder layout](doc/ladder_layout.png)

## Results

Every figure below comes from the whole `signoff run` of `signoff/jonpzdrv.toml` and `signoff/ladder.toml`
that `.ci/run` made on a clean clone of commit f409fcf, and names the testbench that made it. Every
analog block is simulated as transistors from its schematic (code and control through the level
shifters, junction areas on every MOS and estimated wire loads in `cells/channel.spice`), except the
R-2R ladder with its switches and Rf, which every testbench simulates from its extracted layout.
Rows marked (model) come from the real-number model with its parameters measured on the blocks at
the same corner, rows of the register interface from Icarus and the stock flow. Corners: tt (3.6 V, 27 C), slow (ss, 3.0 V, -40 C, resistors and capacitors
high) and fast (ff, 4.5 V, 85 C, low). Rows with mismatch use 10 fixed-seed samples at each corner.
Rows model_wakeup_1n, model_wakeup_10n, logic_idle_current and those from `powerdown_entry` down
are the project's own checks of the design review's cases. The time each testbench took is listed
under the table.

| Row | Testbench | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| function_tt: settled output error, codes 00 33 80 CC FF | function | at most 125 mV | 6.33 mV | tt | met |
| function: the same at every corner | function | at most 125 mV | 13.09 mV | fast | met |
| inl: endpoint-fit INL, 256 codes, mismatch, ladder extracted | transfer | at most 1 LSB | 0.28 LSB | slow, sample 5 | met |
| gain_error: endpoint gain error, bandgap included, mismatch | transfer | -4% to +4% | -1.32% | fast, sample 8 | met |
| supply_current: VDDA at 3.6 V, 27 C, mid-code | supply | at most 25 uA | 12.10 uA | tt | met |
| powerdown_current: VDDA powered down | powerdown | at most 200 nA | 15.0 nA | fast | met |
| wakeup: enable to 0.5 LSB of code FF, 1 nF and 10 nF, 3.0 V and 4.5 V | wakeup | at most 10 ms | 4.39 ms | slow, 10 nF, 4.5 V | met |
| atest: ATEST against the node, 200 us after selection, 100 pF | atest | at most 1 mV | 0.34 mV | slow | met |
| model_agreement: model against transistors, settled output at 16 codes (model and schematic) | model | at most 5 mV | 0.56 mV | fast (0.52 to 0.56 over the corners) | met |
| stability_bandgap: phase margin, unloaded and with ATEST | loop_bandgap | at least 45 deg | 74.2 deg | fast | met |
| stability_refbuf: phase margin, unloaded and with ATEST | loop_refbuf | at least 45 deg | 74.0 deg | fast | met |
| stability_tia: phase margin, unloaded and with ATEST | loop_tia | at least 45 deg | 81.2 deg | fast | met |
| stability_driver: phase margin, drv P, drv N and common mode, 1 nF and 10 nF | loop_driver | at least 45 deg | 79.5 deg | fast, 10 nF | met |
| startup: VBG within 1% after enable, ramp and dip | startup | at most 2 ms | 0.716 ms | slow, enable | met |
| logic_bench: register interface testbench around the model, failures | logic_bench | 0 | 0 | no corners (3.6, 4.0 and 4.4 MHz inside, about 1.36 million checks) | met |
| logic_reset: outputs unknown after reset in Icarus | logic_reset | 0 | 0 | no corners | met |
| flow_violations: stock flow on sky130_fd_sc_hd, routing, antenna and unclocked registers | flow | 0 | 0 | no corners | met |
| flow_setup_slack: worst of slow and fast Liberty, 5% derate | flow | at least 0 ns | 72.1 ns | slow and fast Liberty | met |
| flow_hold_slack: the same, hold | flow | at least 0 ns | 0.166 ns | slow and fast Liberty | met |
| bandgap_drift (stretch): box method, -40 C to 85 C | bandgap_tc | at most 40 ppm/C | 18.6 ppm/C | slow | met |
| dnl (stretch): DNL with mismatch, ladder extracted | transfer | at most 0.3 LSB | 0.19 LSB | fast, sample 3 | met |
| ladder_inl: ladder alone, extracted, INL of the IOUT current, 10 samples at each corner | ladder (ladder.toml) | at most 1 LSB | 0.059 LSB | slow, sample 7 (tt 0.057, fast 0.058) | met |
| model_inl: the model over 256 codes, endpoint-fit INL (model) | model | at most 1 LSB | 0.018 LSB | slow | met |
| model_gain_error: the model over 256 codes, endpoint gain error (model) | model | -4% to +4% | -0.31% | fast | met |
| model_dnl (stretch): the model over 256 codes, DNL (model) | model | at most 0.3 LSB | 0.035 LSB | slow | met |
| model_wakeup_1n, model_wakeup_10n: model's wake-up at code FF against the transistors', 1 nF and 10 nF (model and schematic) | model_dynamics | at most 10% | 1.75% | tt, 1 nF | met |
| model_wakeup_codes: the same at codes 00, 40 and FF, 1 nF and 10 nF (model and schematic) | model_dynamics | at most 10% | 6.26% | tt, code 40, 10 nF (5.64% slow, 1.17% fast) | met |
| model_overshoot: model's overshoot past the settled output against the transistors' (model and schematic) | model_dynamics | at most 20 mV | 1.38 mV | fast, code 00, 10 nF | met |
| model_recovery: model's recovery from a 50 us dip to 1.5 V against the transistors' (model and schematic) | model_dynamics | at most 10% | 1.41% | tt | met |
| logic_idle_current: routed register interface with the bus idle, logic supply, with parasitics | flow | at most 1.0 uA | 0.411 uA | tt Liberty, 1.8 V | met |
| logic_busy_current: the same through another device's writes at 400 kHz | flow | at most 5.0 uA | 3.90 uA | tt Liberty, 1.8 V | met |
| powerdown_entry: lowest output entering power-down from FF | powerdown | at least -0.2 V | +0.7 mV | slow | met |
| powerdown_startup: start-up branch current in power-down | powerdown | at most 10 nA | 0.010 nA | fast | met |
| sequencing_current: VDDA with VDD_LOGIC absent or late | sequencing | at most 200 nA | 56.2 nA | slow, 10 us ramp | met |
| sequencing_outputs: voltage across the piezo, VDD_LOGIC absent or late | sequencing | at most 0.1 V | 0.07 mV | fast, 10 us ramp | met |
| sequencing_atest: ATEST, VDD_LOGIC absent or late | sequencing | at most 10 mV | 1.9 mV | fast, 10 us ramp | met |
| atest_core: unit-PNP emitter during selections, over its value before | atest | at least 0.95 | 0.9994 | fast | met |
| codestep_low: lowest output through FF to 00 and back, 1 nF and 10 nF | codestep | at least -0.2 V | 0.491 V | slow, 10 nF | met |
| codestep_high: highest output above VDDA through the same steps | codestep | at most 0.2 V | -0.281 V | slow, 10 nF | met |
| codestep_reverse: lowest differential output through the same steps | codestep | at least -0.6 V | -0.555 V | fast, 10 nF (code 00 settles at -0.51 V) | met |
| codestep_overshoot: differential output past its settled value | codestep | at most 0.1 V | 0.049 V | fast, 10 nF | met |
| wakeup_reverse: lowest differential output from the enable edge, code FF | wakeup | at least -0.6 V | -2.6 uV | slow, 1 nF, 4.5 V | met |
| wakeup_overshoot: differential output above its settled value, code FF | wakeup | at most 0.1 V | 0.049 V | fast, 10 nF, 3.0 V | met |
| wakeup_span: differential output beyond the span from 0 V to its settled value, code FF | wakeup | at most 0.1 V | 0.049 V | fast, 10 nF, 3.0 V | met |
| wakeup_overshoot_codes, wakeup_reverse_codes: the span rule at codes 40 and 80, 10 nF | wakeup | at most 0.1 V | 0.044 V | fast, code 80 | met |
| wakeup_overshoot_codes_1n, wakeup_reverse_codes_1n: the span rule at codes 20 and 40, 1 nF | wakeup | at most 0.1 V | 0.04 mV | slow, code 40 | met |
| startup_reverse, startup_reverse_1n: lowest differential output through a supply dip, 10 nF and 1 nF | startup | at least -0.6 V | -55 uV | tt, 1 nF | met |
| supply_events_span: the span rule through a VDDA ramp with PD low and a brown-out or dip, 4 cases | supply_events | at most 0.1 V | 0.053 V | fast, case 1 (code 00, 10 nF) | met |
| supply_events_reverse: lowest differential output through the same events | supply_events | at least -0.6 V | -0.559 V | fast, case 1 (code 00 settles at -0.51 V) | met |
| supply_events_low: lowest level of either output | supply_events | at least -0.2 V | -0.056 V | slow, case 1 | met |
| supply_events_high: highest level of either output above VDDA | supply_events | at most 0.2 V | 0.033 V | slow, case 3 (dip, 10 nF) | met |
| supply_events_recovery: VDDA back in range to 0.5 LSB | supply_events | at most 10 ms | 3.74 ms | slow, case 3 | met |
| supply_steps_error: output against its settled value through 0.5 V steps of VDDA in 10 us, code 80, 10 nF | supply_steps | at most 19.6 mV | 9.1 mV | slow (tt 6.4, fast 4.7) | met |
| supply_steps_holds: times the bridge is held through those steps and a step across the whole range | supply_steps | 0 | 0 | every corner | met |
| psrr: rejection of VDDA ripple at OUTP - OUTN, 10 Hz to 100 kHz, codes 00 and FF, AC and a transient at the worst point | psrr | at least 30 dB | 34.7 dB | slow, 794 Hz, code FF (tt 35.2, fast 35.3) | met |
| psrr_ripple: OUTP - OUTN with 100 mVpp on VDDA at the worst frequency and code | psrr | at most 3.2 mVpp | 1.82 mVpp | slow (tt 1.73) | met |
| psrr_hold: the bridge stays released through the ripple | psrr | 0 | 0 | every corner | met |
| swing_margin: drivers at codes 00 and FF with VBG 4% low and high, nearest rail | swing | at least 0.3 V | 0.396 V | slow | met |
| swing_level: the same cases, output error against the ideal level | swing | at most 20 mV | 8.8 mV | slow | met |
| headroom_refbuf: tail and the follower's gate mirror, VDS - VDSAT | loop_refbuf | at least 0.1 V | 0.29 V | slow | met |
| headroom_tia: tail VDS - VDSAT | loop_tia | at least 0.1 V | 0.64 V | slow | met |
| headroom_driver: tails and load mirrors, VDS - VDSAT | loop_driver | at least 0.1 V | 0.33 V | slow | met |

`signoff run signoff/ladder.toml` ends `SIGNOFF PASS`: no DRC violation in KLayout's deck or Magic's
full rules, an LVS match of 122 devices and 21 ports, and row ladder_inl. `signoff run
signoff/jonpzdrv.toml` ends `SIGNOFF PASS` with every row met. `signoff/pending` holds CI's time
(below) and three parts of the plan that are not built yet: the charge-pump gate booster, the drawn
bandgap core and gain network, and the low-power hold mode. All four planted faults were caught:

| Fault | Slip | Caught by |
|---|---|---|
| `ladder_wrong_tap` | a leg unit of bit 3 wired to the neighbouring tap in `layout/ladder.tcl` | LVS of the ladder |
| `startup_enable_phase` | the bandgap start-up's enable taken from PD instead of PD_B | row powerdown_startup, 2276 nA against 10 nA at fast (1074 nA to 2276 nA over the corners) |
| `model_gain_five_units` | drv P's Rf_p of five units instead of six in `cells/gain_network.spice` | row model_gain_error, -5.29% at fast (-5.05% to -5.29% over the corners) |
| `key_stays_armed` | the TEST write that KEY allowed leaves KEY armed in `rtl/jonpzdrv_regs.sv` | row logic_bench, 14 failures |

The whole `.ci/run` took 60 minutes on 8 cores and 433 core-minutes (user and system time), with
nothing else running (the run prints 8 cores and the load average before it starts), against CI's
aim of 30 minutes and 200 core-minutes, so CI time is open in `signoff/pending`. `make test` prints
each testbench's runs and minutes after the sign-off runs; in this run:

| Testbench | Runs | Minutes | Testbench | Runs | Minutes |
|---|---|---|---|---|---|
| transfer | 30 | 196.3 | wakeup | 24 | 21.2 |
| loop_driver | 6 | 36.5 | startup | 6 | 18.5 |
| psrr | 3 | 17.8 | loop_bandgap | 3 | 16.9 |
| model_dynamics | 3 | 16.2 | loop_refbuf | 3 | 15.5 |
| loop_tia | 3 | 15.1 | supply_events | 12 | 14.5 |
| powerdown | 3 | 9.8 | flow | 1 | 6.7 |
| codestep | 6 | 6.5 | model | 3 | 6.0 |
| function | 3 | 4.0 | supply_steps | 3 | 3.3 |
| atest | 3 | 3.1 | logic_bench | 1 | 2.2 |
| sequencing | 6 | 1.9 | supply | 1 | 0.8 |
| ladder (ladder.toml) | 30 | 0.7 | bandgap_tc | 3 | 0.5 |
| swing | 1 | 0.1 | logic_reset | 1 | 0.0 |
| fault model_gain_five_units | 3 | 4.9 | fault key_stays_armed | 1 | 2.7 |
| fault startup_enable_phase | 3 | 1.3 | all | 165 | 423.0 |

The 30 transfer runs, whose count the locked rows set (10 mismatch samples at three corners), took
196 of them, 6.5 minutes each, against 3.2 minutes in the clean-clone timing of commit 7b39f69
(96.5 core-minutes for the 30 runs). Run three at a time beside each other on this machine, a transfer sample at tt took
6.9, 7.0 and 7.4 minutes on the circuits of commits 7b39f69 and 0b15150 and on this circuit, so the
circuit adds about 7% and the machine's speed the rest. The testbenches added for the supply
rejection, the supply steps, the wake-ups at codes 20 and 40 into 1 nF and the model's dynamics took
17.8, 3.3, about 5 and 16.2 core-minutes. The machine's own speed moves these minutes: a short copy
of a transfer run once took 2.4 times longer an hour after a first timing with the machine idle both
times. On a 2-core machine of the speed seen here CI would take about 220 minutes (433 core-minutes
over 2 cores), past CI's limit of 120 minutes. Each block's shortest testbench was also run at eight
crossed corners outside CI on the circuit before the hold's supply and regulation checks, with every
row met (table in `doc/design_review.rst`); on this circuit the wakeup testbench was run at ss,
3.0 V, 85 C (see the known limits below).

## Set-up and use

The machine needs ngspice 45, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3, the SKY130 kit under `$PDK_ROOT` and the
project's sign-off command `signoff`, which judges every row of the configurations in `signoff/`
(`jonpzdrv.toml` for the channel, `ladder.toml` for the drawn ladder alone). Only a `signoff run` whose
last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that
failed is on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Runs the channel's function testbench at the typical corner and prints its figures |
| `make test` | Runs the project's own tests, draws the ladder, runs `signoff run` whole on `signoff/ladder.toml` and `signoff/jonpzdrv.toml`, prints each testbench's runs and core minutes, then prints `signoff/pending` (this is what `.ci/run` calls) |
| `make layout` | Draws the ladder into `build/layout/ladder.gds` |
| `make layout_png` | Draws `doc/ladder_layout.png` from that GDS |
| `make model`, `make logic`, `make flow` | Run the model's transfer and dynamics testbenches at tt, the register interface's testbench and reset test, and the stock flow, each through `signoff sim` |
| `make curves` | Runs the testbenches behind the datasheet's curves at tt (transfer, wake-up, supply current, ATEST and supply rejection) and draws `doc/curves/*.png` (installs matplotlib into `build/venv`; outside CI) |
| `make supply_matrix` | Runs every supply event (brown-out and dip) at codes 00, 40, 80 and FF, both piezos and both VDDA ramps, at tt, slow and fast (96 runs, about 150 core-minutes, outside CI), judges the five supply_events rows and writes `build/supply_matrix/summary.txt`; the datasheet's Supply sequencing section gives the last run |
| `make crossed` | Runs each block's shortest testbench at the crossed corners (about 270 core-minutes, outside CI), results in `build/crossed/summary.txt`; `CROSSINGS=ss_hot_low BENCHES=wakeup` narrows it to some crossings and testbenches |

While you design, run one testbench at one corner with
`signoff sim signoff/jonpzdrv.toml BENCH --corner tt`.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| VDDA, VSSA | supply | 3.0 V to 4.5 V | Analog supply and ground |
| VDD_LOGIC | supply | 1.8 V | Low side of the level shifters |
| CODE[7:0] | in | 1.8 V | Position code |
| PD | in | 1.8 V | Power-down, active high |
| TPRE | in | 1.8 V | ATEST precharge phase |
| TSEL[1:0] | in | 1.8 V | ATEST select: 00 none, 01 VBG, 10 VREFL, 11 VDAC |
| OUTP, OUTN | out | VDDA | Bridge outputs to the piezo |
| ATEST | out | VDDA | Analog test pin |

The differential output is -0.50 V + 2.50 V x code/255, so 1 LSB is 9.80 mV. To read a node on ATEST,
set TSEL together with TPRE high, and drop TPRE 100 us later: the follower copies the chosen node while
TPRE is high, and the node's gate closes as TPRE falls. With VDD_LOGIC absent the channel stays powered
down with the test mux open.

## Files

| Path | Contents |
|---|---|
| `cells/` | One block a file; `channel.spice` wires them (`channel_core` keeps the loop-probe pairs apart, `channel` joins them) |
| `layout/` | `ladder.tcl`, the Magic script that draws the ladder, and `ladder_png.py`, which draws its picture |
| `benches/` | Plain ngspice testbenches, `stimulus.spice` (code and control sources, piezo), `loop_point.spice` and `loop_cases.spice` (shared steps of the loop testbenches), `crossed.sh` (crossed corners) and `post/figures.py`, which turns each run's output into its figures |
| `signoff/` | The two sign-off configurations, the specification's locked limits (copied unchanged) and the pending list |
| `model/` | `jonpzdrv_channel.sv`, the channel's real-number SystemVerilog model |
| `rtl/` | `jonpzdrv_regs.sv`, the serial register interface |
| `flow/` | The stock OpenROAD flow script for the register interface, its configuration, constraints and report readers |
| `benches/model/`, `benches/logic/` | The model testbench (block decks, the model's 256-code run, the 16-code transistor run) and the register interface's testbench and reset test |
| `tests/` | Tests of the scripts that read and compare results; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
| `doc/` | Datasheet (`datasheet.rst`) with its curves (`curves/`, drawn by `make curves`), design review table with the gain error budget and the crossed corners, design failure notes, and the ladder's picture |

## Known limits of this build

- The drivers' input offset sigma is 2 mV to 3.5 mV (read on 8 mismatch samples in the driver's block
  runs before its output stage was widened). It moves the absolute outputs, up to about 15 mV sigma on
  OUTN, but not INL.
- vgamp's offset sigma is 0.42 mV against the plan's 0.5 mV, read at tt only.
- The return ratio read by `loop_tia` levels off near 33 dB at low frequency, because the ladder's
  current into VREFL moves VCM through the reference divider when the loop is broken at IOUT. In closed
  loop vgamp holds IOUT at VCM with its own gain (over 80 dB), which sets the transfer.
- The transfer testbench counts the code up in a transient, 1.2 ms a code, because a DC sweep of the
  whole channel did not converge. Each code is read at 95% of its step. Its 30 runs took 6.5 minutes
  each in the last clean-clone run (3.2 minutes in the timing of commit 7b39f69).
- The hold releases the drivers once IOUT is within about 10 mV of VCM, and opens the clamp about
  1 ms later, so a wake-up takes up to about 5.4 ms (slow corner, 10 nF, 4.5 V), against 2.7 ms
  before the supply and regulation checks, within the 10 ms limit.
- The crossed-corner pass (`make crossed`) over every block's shortest testbench ran on the circuit
  before the hold's supply and regulation checks, the clamp timer and bridge_floor, and has not been
  repeated in full since. On this circuit only the wakeup testbench was run at ss, 3.0 V, 85 C
  (`make crossed CROSSINGS=ss_hot_low BENCHES=wakeup`), with every row met: codes 20 and 40 into 1 nF
  within 0.013 mV of their span, code FF into 10 nF 0.040 V past its settled value, and the
  wake-up within 3.84 ms.
- The crossed-corner pass ran before the power-down testbench moved to Gear integration, and at some
  crossings its start-up branch readings of 0.5 nA to 5.2 nA come from the trapezoidal rule ringing
  through power-down rather than from a branch current. The row is met there all the same.
- A spike on SCL or SDA less than one system clock before an edge of the same line can move that
  edge one clock earlier. The logic testbench places its 50 ns spikes at ten offsets across each
  phase.
- A spike on SDA while the bus is idle can make the target miss a START that follows it closely; the
  target then does not acknowledge that transfer.
- While the interface's clock is stopped during another device's transfer, a spike on SCL that
  overlaps that device's SDA fall can set the START flag alone and wake the target as from a START
  (5 and 8 of 330 probe frames at two settings); it never drove the bus there. The logic testbench
  does not run this case.
- The bandgap's start-up lets go while the core still runs below its current, so that VBG does not
  overshoot after the enable edge; the loop then takes the core the rest of the way, and the
  start-up after the enable edge takes up to 0.72 ms (slow corner) against 2 ms.
- The model's wake-up reads up to about 6% early at some codes, because the channel releases its
  drivers a little later than the references run from which the model takes its release.
- The model's parameters come from block runs without mismatch, its settling at 1 nF and 10 nF and
  at codes 00, 40 and FF, and eight of its time constants and levels are estimates that no testbench
  measures (listed with their reasons in the model's source). Outside 1 nF to 10 nF it warns that it
  extrapolates.
- CI's time depends on the machine's speed, which was seen to vary by a factor of 2.4 on an idle
  machine. The last clean-clone run took 60 minutes and 433 core-minutes, over the aim of 30 minutes
  and 200 core-minutes.
