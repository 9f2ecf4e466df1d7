# dayguard

dayguard is a 6.2/6.4 GHz integer-N LC transmit PLL for the serializer of a radiation-tolerant link chip in IHP
SG13G2. It runs from 1.2 V (1.14 to 1.26 V) over -40 to 125 C with a 200 MHz reference and N = 31 or 32. The
oscillator's bias mirror is hardened. Its reference node is filtered by an rhigh and cap_cmim RC, and the varactor
wells return through their own decoupling network. A register bit bypasses both through sg13_lv switches, which gives
a plain fallback mode. A SystemVerilog controller, `pll_ctrl`, starts the loop, searches the band, detects lock and
watches the reference.

```
 ref_in --> PFD --up/dn--> CP+OTA --> vtune --+--> vco_tune (bank, split varactor, well network)
  200 MHz    ^    | late      ^       |       |        |
             | fb v           |       +-- loop_filter  coil --- vco_core <--- vco_bias (filtered mirror)
             |   pll_ctrl     |       +-- vtune_window     | outp/outn
          counter <--- prescaler <---------------------+
          (P = 15, S)    (/2, /3)                      +---> out_buffer ---> clk_out, clk_out_b
```

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| ref | in | vddd | 200 MHz reference |
| clk_out, clk_out_b | out | vdda | 6.2 or 6.4 GHz CMOS clock, 50 fF each |
| iref_vco, iref_cp | in | vdda | 50 uA reference currents into the bias and the pump |
| rst_n | in | vddd | controller reset, active low |
| reg_addr[1:0], reg_wdata[7:0], reg_we, reg_rdata[7:0] | in/out | vddd | register bus (CTRL, BAND, STATUS) |
| locked, ref_lost | out | vddd | lock and lost reference, also in STATUS |
| vdda, vddd, vss | supply | | 1.2 V analog and digital supplies |

## Results

Corners: tt is 1.2 V at 27 C, ss is 1.14 V at 125 C with slow passives, ff is 1.26 V at -40 C with fast passives.
Every circuit figure comes from the schematic in ngspice 45 with the IHP SG13G2 0.3.0 models,
from the last whole sign-off run (`bash .ci/run` on a clean clone of commit 761faa5), except the rows whose source
names a make target, another run or the `pfd_reset` bench, which come from those. Model figures come from the
z-domain model with its parameters measured by the model bench at the same corner, and logic figures from `pll_ctrl`
in Icarus around the cycle-level plant.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Band margin, 6.2 / 6.4 GHz inside a band, with the bank allowance | 0 MHz at least | 86 / 86 MHz | 78 / 83 MHz | 86 / 96 MHz | vco, schematic |
| Least overlap of adjacent bands | 20% of a step at least | 252% | 203% | 303% | vco, schematic |
| Start-up ratio, core gm over tank loss with the bank allowance, least of bands, vtune and modes | 2.5 at least (project) | 2.09 | 1.26 | 3.23 | vco, schematic |
| Least settled swing with the bank allowance / largest swing of the sweep, peak differential | 1.0 V at least (project budget) | 0.61 / 0.80 V | 0.31 / 0.58 V | 0.80 / 0.94 V | vco, schematic |
| Fallback resistance at vbp / at the source's gate | 1 kohm at most at the gate (project) | 663 / 663 ohm | 714 / 714 ohm | 585 / 585 ohm | vco, schematic |
| Buffer edges missed after 60 mV vdda steps of 100 ps | 0 (project) | 0 | 0 | 0 | vco, schematic |
| Buffer delay pushing | 0.05 ps/mV (budget) | -0.090 ps/mV | -0.035 ps/mV | -0.074 ps/mV | vco, schematic |
| Buffer's least input for one clk_out edge a cycle, 5.5 / 6.4 GHz, peak differential | | 0.059 / 0.058 V | 0.059 / 0.059 V | 0.059 / 0.058 V | vco, schematic |
| Least settled swing over the buffer's least input | 2 at least (project) | 10.4 | 5.3 | 13.7 | vco, schematic |
| clk_out and clk_out_b crossings with vco_en low, 10 to 30 ns | 0 (project) | 0 | 0 | 0 | vco, schematic |
| Oscillator supply pushing | 40 MHz/V (budget) | -5.1 MHz/V | 6.4 MHz/V | -61.2 MHz/V | vco, schematic |
| Phase margin, worst mode, N and band | 55 deg at least | 63.2 deg | 56.9 deg | 65.5 deg | model |
| Random jitter, hardened / fallback (estimate) | 1.5 ps at most (tt) | 0.69 / 0.65 ps | 0.74 / 0.70 ps | 0.57 / 0.60 ps | model |
| Ripple jitter, 10 mV at 20 MHz, hardened | 3 ps at most | 2.02 ps | 2.04 ps | 2.34 ps | model |
| Lock from reset / relock after a mode change | 8 / 2 us at most | 5.21 / 0.35 us | 5.25 / 0.35 us | 5.09 / 0.35 us | model and pll_ctrl |
| Share of ckw edges counted by cal_count, given to the plant |  | 1.0005 | 0.9995 | 1.0005 | model, cal_count schematic |
| Static phase error, worst over 0.25 V to vdd - 0.25 V | 20 ps at most | -7.4 ps | -9.5 ps | 13.8 ps | pump, schematic |
| Static phase error under mismatch at the top of the range, hardened, mean + 3 sigma of 20 samples | 20 ps at most | 64 ps (8.5 + 3 x 18.6 ps over 18 samples, samples 11 and 15 did not settle), missed | | | pump, schematic, 20 samples at tt |
| Reference spur | -42 dBc at most (ss) | -63.2 dBc | -60.9 dBc | -62.7 dBc | pump, schematic gain |
| Divider periods not counting N, every case (0.30 V and 1 V peak differential) | 0 | 0 | 0 | 0 | divider, schematic |
| Divider periods not counting N from half the least settled swing (0.15 V peak differential), 6.2 to 6.6 GHz | 0 (project) | 0 | 10, missed at 6.6 GHz | 10, missed at 6.2 GHz | divider, schematic |
| Rise of `fb` at the PFD, 20 to 80% |  | 25.4 ps | 35.2 ps | 18.9 ps | divider, schematic |
| Count of `cal_count` alone over a 320 ns gate, clock for 6.4 / 7.0 GHz | 1024.5 / 1120.5 within half a count (project) | 1025 / 1121 | 1024 / 1120 | 1025 / 1121 | divider, schematic |
| Count of the whole chain from the oscillator's source at 0.30 V peak differential, 10 ns gate, against 32.5 | within half a count (project) | 32 | 32 | 32 | divider, schematic |
| Count of the whole chain's second 40 ns gate, 30 ns after the first with `div_rst` high from the start, against the `ckw` edges inside it | within one count (project) | 129 / 128 | 129 / 129 | 129 / 128 | divider, schematic, `bash .ci/run` on commit 017791c |
| Duty of `ckw` in the whole chain, high |  | 50% | 61% | 50% | divider, schematic |
| Period of `wd` at 6.4 GHz, `cal_count` alone on a clean buffered clock | 64 clock cycles (20 ns) | 19.99 ns | 19.99 ns | 19.99 ns | divider, schematic |
| Least phase margin of the pump's matching loop | 50 deg at least (project) | 67.4 deg | 71.6 deg | 68.2 deg | pump, schematic |
| Preset voltage, hardened / fallback |  | 0.600 / 0.600 V | 0.554 / 0.550 V | 0.623 / 0.622 V | pump, schematic |
| Preset above the tuning curve at -40 or 125 C, worst mode | 30 mV at most (project aim) | 72 mV, missed | 55 mV, missed | 104 mV, missed | `make temperature-drift` on commit cbfbbf1, schematic |
| Least room of the lock vtune in the matched range, band searched at the other temperature extreme | 0 V at least | 0.22 V | 0.15 V | 0.23 V | `make temperature-crossing` on commit cbfbbf1, schematic bank (on the extracted bank a band found for 6.4 GHz in fallback mode at ss locks below the matched range at -40 C) |
| Narrowest reset pulse at the watchdog's flops, against the kit's minimum | 144 / 221 / 96 ps | 434.7 ps | 611.5 ps | 315.6 ps | pfd_reset, schematic |
| Controller bench: failures / cases / unknown outputs after reset | 0 / 6 at least / 0 | 0 / 57 / 0 | | | logic, RTL |

The mismatch row is judged on the mean plus and minus three sigma, so it is missed by a wide margin although most
samples lie inside 20 ps. The error is the pump's overlap time times its current mismatch. The OTA's offset (5.3 mV
sigma, set by its 1 um by 0.5 um NMOS output mirror) acts across the triode source's 2.3 mS at vdd - 0.25 V, which
is about 3% of the pump current, for the 0.49 ns overlap at tt (0.8 ns at ss) that the flip-flop's reset-to-Q, a NAND
and two buffers make. Its repair waits until the whole specification stands, after three recorded attempts (note on
the top-of-range samples).

The closed loop, schematic, from the same run. At tt the figures come from forty cycles with every block on
transistors. At ss and ff the residual comes from the settling pair (behavioural oscillator and divider) and the rest
from sixteen cycles on transistors, eight of them after the step:

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Step left after 40 cycles, against the twin | 20% at most | 6.02% | 4.09% | 9.27% | loop, schematic |
| Step corrected at the end of the transistor run | 10% at least (project) | 106.0% | 84.5% | 70.1% | loop, schematic |
| Divider periods not counting N = 32 | 0 | 0 | 0 | 0 | loop, schematic |
| Model against transistors on the same step | 20% of the step at most | 1.9% | 10.1% | 2.8% | loop |
| Static error of the transistor twin | 20 ps at most (project) | -6.7 ps | -6.7 ps | 1.1 ps | loop, schematic |
| Output duty cycle into 50 fF | 40 to 60% | 50.8% | 50.4% | 51.2% | loop, schematic |
| Power in lock, hardened | 36 mW at most (tt) | 16.5 mW | 13.1 mW | 20.0 mW | loop, schematic |
| Power in lock, fallback | 36 mW at most (tt) | 16.3 mW | not given | not given | loop, schematic |
| Loop bench wall time |  | 1811 s | 2518 s | 1147 s | loop |

Before the taper the twin settled 31 to 52 ps early, because the PFD's flip-flop answered the slow edge of `fb` late
(see the note on the loop's static offset). With the pump's earlier 6 pF dummy, the step at ss rang at the matching
loop's crossover and the model's agreement there was 19.4% to the forty transistor cycles and 20.1% to the settling
pair. The 2 pF dummy removed the ringing (note pump-matching-margin). Rows that the sign-off does not meet are in
`signoff/pending`.

The oscillator is the 4 mA design with the coil's top-metal temperature coefficient, so its start-up ratio (least
in band 15 at ss) and swing miss their project rows. Three attempts failed and are recorded: a 12 mA source (3.14 ps
of ripple jitter at tt in the whole run of commit 480d58b, note vco-twelve-milliamp-source), a complementary pair
(its source in triode at 1.14 V, note vco-complementary-pair) and a source current that follows the coil's metal
(flat over the corners, note vco-temperature-source). The source's gate is now vbp itself, with the enable as a
pull-up on vbp, so the fallback bypass alone drives it. The vco bench's tank carries an allowance for the drawn
bank's plate, feed and wiring resistance, which the capacitance-only extraction will not show: 0.5 ohm on every MIM
of `vco_tune` and 1 ohm of wiring at bit 0's area, scaled with each capacitor's area (the plan's section on the
resistance of the drawn bank). At ss in band 15 it raises the tank's loss by 4.8%, and the least swing, read after it
has settled, is 0.31 V peak differential. The divider's half-swing cases run at half of that.

The output buffer's stages after its CML pre-amplifier are AC-coupled inverters, each biased from its own output,
so no loop passes more than one inversion. The buffer of commit bc8caa2 fed its first stage's bias back from
`clk_out` through three inversions, which rang near 2 GHz with the oscillator stopped and locked to a third of a weak
input (note out_buffer-ring-lock). While `vco_en` is low the buffer's reference and tail are cut and every stage's
gates are pulled to a rail, so `clk_out` rests low and `clk_out_b` high. Driven alone from a source of the tank's
impedance it gives one edge a cycle from 0.06 V peak differential at 5.5 and 6.4 GHz at every corner, but below
about 0.2 V (5.5 GHz) or 0.4 V (6.4 GHz) at ss its output does not reach 20% and 80% of the supply (notes
out_buffer-chain-gain and out_buffer-output-duty). The whole chain's count at ss moves with small changes inside
`cal_count` (listed as `calibration_chain_ss_margin`, note cal_count-wd-phase).

The closed loop (`loop`) searches the band and vtune on the oscillator with its loads alone and sets the whole
transistor loop open within 0.1 MHz, measured after the start-up dip on vtune has relaxed. At tt every block then
runs on transistors for 8 reference cycles, a 250 ps reference step and 40 more cycles, beside a step-free twin with
the same edges, and every figure is read as the step run minus the twin. At ss and ff two runs stand in for the
forty cycles, as the specification allows. The settling pair puts the transistor PFD, pump, filter, comparators and
the oscillator's own `vco_tune` (tank held at its mean voltage) around a behavioural oscillator and divider of the
gain and vtune that the oscillator search measured, for the same step and 160 cycles beside its own twin, while the
whole loop's open runs go on beside it. Sixteen cycles then run on every transistor, closed at the settling twin's
static error, with the step eight cycles after the pump's enable, so that their twin has settled before the step.
The twins' last eight cycles give the static errors, which are given only where the twin moves by less than 0.2 ps a
cycle, and the bench fails if the forty-cycle or settling twin moves more. The settling pair also runs at tt, and the
fallback mode runs sixteen cycles without a step at tt. The model's step response uses the same corner's pump and
filter around the same gain. `make loop-forty CORNER=ss` runs the forty transistor cycles at another corner, outside
CI.

![Phase error of the closed loop at tt through the 250 ps reference step](doc/plots/loop_step_tt.png)

## Drawn bank

`vco_tune` (the switched bank with its switches and bias drivers, the varactors with their coupling capacitors and
gate bias, the well network and the mode switches) is drawn by `layout/vco_tune.py` with the kit's device cells and
klayout.db (`make layout` writes `build/gds/vco_tune.gds`, which is not committed). `signoff/bank.toml` signs it off
alone: the kit's DRC, LVS against `blocks/vco_tune.sp`, capacitance extraction and the `bank` bench, which drives the
extracted block differentially at 6.3 GHz with vtune at mid-supply and reads the capacitance of all 16 band codes in
both modes. The run of `signoff run signoff/bank.toml` on the commit that brought the layout in (extracted layout) gave
zero DRC errors, an LVS match, the bank_step row met at tt, ss and ff, and an area of 28990 um2 (114 x 254 um, most of
it the 10 pF gate-bias capacitor). The closed loop and the oscillator benches of `signoff/pll.toml` still simulate the
schematic of `vco_tune`, so the band rows and reference_spur are not yet judged on the extracted bank (listed as
`bank_layout`). On the extracted bank, 6.4 GHz lies above the top band in fallback mode at ss and -40 C, so band_6g4
fails there.

![vco_tune layout](doc/plots/vco_tune_layout.png)

## Running

The main job is the closed loop on transistors at the typical corner:

    make loop

The tests, the sign-off run of every configuration in `signoff/` and the pending list run with:

    make check

`make check` assembles the netlist from `blocks/` and elaborates the whole PLL, runs the unit tests, runs
`signoff run` on each configuration, and prints `signoff/pending`, also when the sign-off fails. The sign-off starts
every bench and corner at once, and each ngspice run takes one core from a pool that all benches share (a lock file a
core under `/tmp/dayguard-cores`), with the loop bench's runs served first. A whole sign-off run takes longer than
the 30 minutes that CI aims at, because the forty transistor cycles at tt are two whole-loop runs of about 40
CPU-minutes each, after a search and open-loop preset of about 10 minutes. The last whole run, `bash .ci/run` on a
clean clone of commit 017791c (8 cores, empty HOME), passed in 4062 s (68 minutes) and took about 513 CPU-minutes
(the machine's busy time, read from `/proc/stat` from the start to the end). `signoff/bank.toml` ended
`SIGNOFF PASS bank` with its fault caught, and the pll configuration's spec check ended OPEN after 3465 s (36 of 43
items passed, the other seven on the pending list), with its four faults caught in 520 s and the last line
`SIGNOFF OPEN pll (not signed off)`. The run of commit 7ae8e93 before it passed in 3469 s and about 440 CPU-minutes,
without the divider's two-window case. The vco bench takes 13 to 15 CPU-minutes a corner and the model 7 to 9.

`make dev-loop` runs the settling pair, the PFD, pump, filter, comparators and `vco_tune` on transistors around a
behavioural oscillator and divider (`CORNER`, `KVCO`, `VCENTRE` and `BAND` choose the corner, the fitted gain and
vtune and the band). `make pfd-reset` runs the `pfd_reset` bench at tt, ss and ff. The sign-off run leaves that bench out, because no row
uses it, and its figures above come from those runs. `make crossings` runs the divider, vco, pump and pfd_reset benches at the four crossings of the
specification's ranges (slow and cold, fast and hot at 1.14 V, and passives against transistors), the pump and
pfd_reset benches at tt with vdda and vddd at opposite ends (1.14 and 1.26 V, both ways), and the model bench at slow
and cold, outside CI. Its results are in `doc/crossings.md`. Its last whole run, on commit 8bcd96c, took 51.5 minutes
on a machine shared with other runs. The output buffer's rows hold at every crossing. The ripple jitter at slow and
cold holds in the model, from the buffer's pushing fitted to supply steps, but a 20 MHz ripple run of the oscillator
and buffer together misses the row there. The divider finds its operating point at ff with slow passives again. Its
misses are listed in `signoff/pending`: the divider's half-swing cases at three crossings, N = 31 at 6.6 GHz from
0.15 V a side at ss with fast passives, and the whole chain's count there.
`make temperature-drift` compares the preset with the vtune that holds the 27 C frequency at -40, 27 and 125 C, at
tt, ss and ff in both modes. `make temperature-crossing` searches the band at one temperature extreme and finds the
lock vtune at the other (tt at 1.14 and 1.26 V; ss and ff were run with `--corners ss --vdd 1.14` and
`--corners ff --vdd 1.26`), and its results are in `doc/temperature.md`. `make plot-loop` redraws the phase-error plot
from the last `make loop`.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, the klayout Python module under `$PYTHON_EXE`, Icarus Verilog and Verilator, Python 3 with
numpy, scipy, control, cocotb, pytest and matplotlib, and `signoff`, the sign-off tool of this design flow, on the
path. `.ci/run` installs the Python and Debian packages and checks that the others are there. The last line of
`signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list.

## Contents

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a leaf block, and the include files `vco.inc`, `divider.inc`, `pll.inc` |
| `rtl/` | `pll_ctrl` in SystemVerilog |
| `benches/` | command benches `loop`, `vco`, `pump` (also `pfd_reset`), `divider`, `model` and `logic`, the netlist check, the crossings, temperature-drift and plot scripts |
| `dayguard/` | measurement code (zero crossings, phase error, counts, duty, power), the loop model, the controller's plant, the raw-file reader, deck helpers |
| `layout/` | the bank's layout script and its plot script |
| `signoff/` | the sign-off configurations (`pll.toml`, `bank.toml`), the locked limits and the pending list |
| `doc/` | architecture, design review, crossings, notes on design failures, plots |
| `tests/` | unit tests, the controller's cocotb cases, planted faults in `tests/faults/`, and test inputs in `tests/cases/` |
