# A 12 mA source met the start-up ratio but broke the ripple row

This came from the whole sign-off run of commit 480d58b (`bash .ci/run` on a clean clone, schematic), which carried
the coil's top-metal temperature coefficient (3800 ppm/K), a 12 mA source (24 times a 0.5 mA diode at half the old
current density), a 40 pF and 15 kohm bias filter and the enable as a pull-up on the source's gate, together with the
CML output buffer.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Start-up ratio, least of bands, vtune and modes | 2.5 at least (project) | 4.68 | 2.73 | 7.26 |
| Least / largest swing, peak differential (V) | 1.0 at least (project) | 1.35 / 1.82 | 1.07 / 1.36 | 1.71 / 2.37 |
| Fallback resistance at the source's gate (ohm) | 1000 at most (project) | 376 | 461 | 285 |
| Ripple jitter, hardened / fallback (ps) | 3 at most | 3.14 / 2.99 | 2.82 / 2.78 | not measured |
| Oscillator pushing, vco bench (MHz/V) | | +94.5 | +50.3 | +122.6 |
| Power in lock, hardened (mW) | 36 at most (tt) | 26.1 | 22.5 | 29.8 |

## Cause

- The ripple row failed at tt. The model put 1.85 ps on the oscillator (66 MHz/V at 20 MHz behind the bias filter)
  and 2.53 ps on the buffer (0.127 ps/mV), and the two added to 3.14 ps. With the 4 mA source the same buffer gave
  2.51 ps at ss.
- At ff the model bench's bias run, which holds the tank still, saw the tank start by itself after about 1.4 us,
  because the core's gain was 7 times the tank's loss. Its settling check then failed, and every model row at ff gave
  no value.
- The twin of the sixteen transistor cycles at ss moved 0.5 ps a cycle, so no static error was read there (it read
  -6.1 ps with the 4 mA source).
- The swing of 2.37 V peak differential at ff puts more than the thin oxide's 1.2 V across the pair's gate and drain.

## Fix

The coil, `vco_core` and `vco_bias` went back to the 4 mA design, so the start-up ratio, swing and source-gate rows are
unmet and pending again. The coil's coefficient and the pull-up enable were later put back on the 4 mA source (notes
vco-startup-margin and vco-tail-gate-enable). The next attempt needs a source that gives the start-up ratio at ss
and 125 C without the excess at ff, for example a source current that rises with temperature or an amplitude loop,
and a buffer whose delay follows vdda less.
