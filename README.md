# dayguard

dayguard is a 6.2/6.4 GHz integer-N LC transmit PLL for the serializer of a radiation-tolerant link chip in IHP
SG13G2. It runs from 1.2 V (1.14 to 1.26 V) over -40 to 125 C with a 200 MHz reference and N = 31 or 32. The
oscillator's bias mirror is hardened. Its reference node is filtered by an rhigh and cap_cmim RC, and the varactor
wells return through their own decoupling network. A register bit bypasses both through sg13_lv switches, which gives
a plain fallback mode.

```
 ref_in --> PFD --up/dn--> CP+OTA --> vtune --+--> vco_tune (bank, varactor, well network)
  200 MHz    ^                ^       |       |        |
             | fb             |       +-- loop_filter  coil --- vco_core <--- vco_bias (filtered mirror)
             |                |                        | outp/outn
          counter <--- prescaler <---------------------+
          (P = 15, S)    (/2, /3)                      +---> out_buffer ---> clk_out, clk_out_b
```

## Results

Every figure below comes from transistor runs of the schematic (no layout is drawn yet) in ngspice with the IHP
SG13G2 models. The closed loop runs every block as transistors and kit passives. It presets the band and vtune from
an open-loop search, holds lock for 8 reference cycles, steps the reference by 250 ps and runs 40 more cycles.

| Figure | Limit | tt | ff | ss | Run |
|---|---|---|---|---|---|
| Step left after 40 cycles, hardened | 20% at most | 0.88% | 2.2% | not locked | loop |
| Divider periods not counting N = 32 | 0 | 0 of 53 | 0 of 53 | 54 of 54 | loop |
| Output duty cycle into 50 fF | 40 to 60% | 51.3% | 50.3% | 61.3% | loop |
| Power in lock, hardened / fallback | 36 mW at most (tt) | 15.0 / 14.8 mW | 18.4 / 18.1 mW | 11.7 / 11.6 mW | loop |
| K_vco at the lock point, hardened / fallback | | -399 / -329 MHz/V | -433 / -364 MHz/V | -401 / -321 MHz/V | loop |
| Mean error over the hold window before the step | | -26.6 ps | -13.0 ps | | loop |
| Frequency 20 ns after a 10 mV vtune step, share of static gain | 95% at least (plan) | 98.8% | | | vco |
| Start-up drift from a discharged well, from 0.3 us on | 3 MHz at most (plan) | 0.13 MHz | | | vco |

The runs are `signoff sim signoff/pll.toml loop --corner CORNER` and `signoff sim signoff/pll.toml vco --corner tt`.
At ss the counter counts 31 cycles for N = 32, so the loop can't lock there yet. The hold-window error is not yet a
static error, because the transistor loop is still drifting after the pump is enabled (see
`doc/notes/loop-vtune-ripple.md`). The model, the pump bench, the band sweep, the logic and the layout are not built
yet, so jitter, phase margin, lock time, spur and static error are not reported. Rows not yet met, and parts not yet
built, are listed with their reasons in `signoff/pending`, which CI prints.

![Phase error of the closed loop at tt through the 250 ps reference step](doc/plots/loop_step_tt.png)

## Running

The main job is the closed loop on transistors at the typical corner:

    make loop

The tests, the sign-off run of every configuration in `signoff/` and the pending list run with:

    make check

`make check` assembles the netlist from `blocks/` and elaborates the whole PLL, runs the unit tests, runs
`signoff run` on each configuration, and prints `signoff/pending`. `make dev-loop` closes the loop with the PFD,
pump and filter on transistors around a behavioural oscillator and divider, which takes about 90 s.
`make temperature-drift` finds the vtune that gives 6.4 GHz in one band at -40 and 125 C, and `make plot-loop` redraws
the phase-error plot from the last `make loop`. The closed loop takes about 20 minutes a corner, and a whole
`signoff run` runs the three corners in parallel.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, pytest and matplotlib, and
`signoff`, the sign-off tool of this design flow, on the path. `.ci/run` installs the Python and Debian packages and checks that
the others are there. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

## Contents

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a leaf block, and the include files `vco.inc`, `divider.inc`, `pll.inc` |
| `benches/` | command benches `loop` and `vco`, the netlist check, the temperature-drift run and the plot script |
| `dayguard/` | measurement code (zero crossings, phase error, counts, duty, power), the raw-file reader, deck helpers |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | architecture, design review, notes on design failures, plots |
| `tests/` | unit tests, and test inputs in `tests/cases/` |
