# Some mismatch samples lose the pump at the top of the range

This came from the mismatch samples of the pump bench at tt (`signoff sim -j 1 --samples 20 signoff/pll.toml pump
--corner tt`, schematic), which run the static error at vtune = vdd - 0.25 V in hardened mode. Of the first 16
samples, 12 read between -1.3 and +46 ps (mean 16.4 ps, standard deviation 14.8 ps). In the other four (samples 2,
6, 9 and 15) the charge a cycle was still moving at the end of each segment, the pump gain seen by the filter fell
from about 320 uA to 130 uA or less, and the straight-line fit gave +101, +122, +68 and +1587 ps. The bench reports
those samples as not measured. The run was stopped after 16 samples.

## Cause

Not established yet. At the top of the range the PMOS source and its switch share 0.25 V, the source works in triode,
and the matching loop keeps little gain (see the notes on OTA headroom and top-range mismatch). A few millivolts of
OTA offset or source mismatch then move the source's current much more than in the middle of the range, and the
halved pump gain suggests that the source, not the sink, is short in those samples. The nominal run at the same
point gives +16.4 ps with 320 uA of gain.

## Fix

Not fixed yet. The next steps are to save the source gate, the dummy node and the OTA output in the sample runs, to
find which device sets the failure, and then to give the matching loop more gain at the top of the range (a cascoded
OTA output or a longer source with more width).
