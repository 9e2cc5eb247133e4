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
of like resistors. The bandgap start-up senses the core current and turns itself off once the core runs,
and the ATEST path is precharged by a follower before its gate closes, so a tester load cannot stop the
bandgap.

```
  VDDA 3.0-4.5 V                                                                    VSSA
  +---------+ VBG  +---------+ VCM (low Z) --+-----------------+--------------+
  | bandgap |----->| refbuf  |--------------|-- dump bus      | (+)          | (+)
  | start-up|      | divider |-- VREFL --+  |                 v              v
  +---------+      +---------+           |  |   IOUT   +-------+ VDAC  +--------+ OUTP
      | bias currents to refbuf,         v  v  ------->| vgamp |------>| drv P  |------+
      | vgamp, drivers, follower   +-----------------+ +-------+   |   +--------+      |
      v                            | R-2R ladder, Rf |              |   +--------+     piezo
  CODE[7:0] -> level shifters ---->| switch pairs    |              +-->| drv N  |------+
  PD, TPRE, TSEL -> level shifters +-----------------+     Ri_n, Rs_n   +--------+ OUTN
                       bridge clamp (power-down) across OUTP and OUTN
                       atest_mux: VBG | VREFL | VDAC -> ATEST, precharge follower
```

## Results

Every figure below comes from `signoff run signoff/jonpzdrv.toml` (bench named in the first column) on
the schematic: every analog block as transistors, code and control through the level shifters, junction
areas on every MOS and estimated wire loads in `cells/channel.spice`. Nothing is from a model or an
extracted layout yet. Corners: tt (3.6 V, 27 C), slow (ss, 3.0 V, -40 C, resistors and capacitors
high) and fast (ff, 4.5 V, 85 C, low). Rows with samples use 10 fixed-seed mismatch samples at each
corner.

RESULTS_TABLE

Rows that are not met, and the parts of the specification that are not built yet, are listed in
`signoff/pending`, which CI prints.

## Set-up and use

The machine needs ngspice 45, Python 3 and the project's sign-off command `signoff`, which judges every
row of `signoff/jonpzdrv.toml`. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; a
last line of `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | Runs the channel's function testbench at the typical corner and prints its figures |
| `make test` | Runs the project's own tests, then `signoff run signoff/jonpzdrv.toml` whole, then prints `signoff/pending` (this is what `.ci/run` calls) |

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
| `benches/` | Plain ngspice testbenches, `stimulus.spice` (code and control sources, piezo) and `post/figures.py`, which turns each run's output into its figures |
| `signoff/` | The sign-off configuration, the specification's locked limits (copied unchanged) and the pending list |
| `tests/` | Tests of the figure scripts; `tests/cases/` holds their input decks |
| `doc/` | Design review table and design failure notes |

## Known limits of this build

- The drivers' input offset sigma is 2 mV to 3.5 mV (read on 8 mismatch samples in the driver's block
  runs). It moves the absolute outputs, up to about 15 mV sigma on OUTN, but not INL.
- vgamp's offset sigma is 0.42 mV against the plan's 0.5 mV, read at tt only.
- The return ratio read by `loop_tia` levels off near 33 dB at low frequency, because the ladder's
  current into VREFL moves VCM through the reference divider when the loop is broken at IOUT. In closed
  loop vgamp holds IOUT at VCM with its own gain (over 80 dB), which sets the transfer.
- The transfer testbench counts the code up in a transient, 0.6 ms a code, because a DC sweep of the
  whole channel did not converge. Each code is read at 95% of its step.
