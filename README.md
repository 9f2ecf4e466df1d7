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

RESULTS_TABLE

Rows not yet met, and parts not yet built, are listed with their reasons in `signoff/pending`, which CI prints.

## Running

The main job is the closed loop on transistors at the typical corner:

    make loop

The tests, the sign-off run of every configuration in `signoff/` and the pending list run with:

    make check

`make check` assembles the netlist from `blocks/` and elaborates the whole PLL, runs the unit tests, runs
`signoff run` on each configuration, and prints `signoff/pending`. `make dev-loop` closes the loop with the PFD,
pump and filter on transistors around a behavioural oscillator and divider, which takes about a minute.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`,
the sign-off tool of this design flow, on the path. `.ci/run` installs the Python and Debian packages and checks that
the others are there. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

## Contents

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a leaf block, and the include files `vco.inc`, `divider.inc`, `pll.inc` |
| `benches/` | command benches `loop` and `vco`, and the netlist check |
| `dayguard/` | measurement code (zero crossings, phase error, counts, duty, power), the raw-file reader, deck helpers |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | architecture, design review, notes on design failures |
| `tests/` | unit tests, and test inputs in `tests/cases/` |
