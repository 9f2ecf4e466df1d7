.subckt loop_filter vtune vss

* SERIES BRANCH
* rppd and cap_cmim both move by 10% and in the same direction at ss and ff,
* so the zero lies between 460 kHz and 690 kHz (560 kHz at tt) and the
* crossover follows R. Neither part is trimmed.
xr_zero vtune zero vss rppd w=2u l=54.7u b=0 $ 7.1 kohm at 260 ohm/sq, 2 um wide so the heads add little
xc_main1 zero vss cap_cmim w=57.7u l=57.7u $ C1 = 40 pF as eight 5 pF plates
xc_main2 zero vss cap_cmim w=57.7u l=57.7u
xc_main3 zero vss cap_cmim w=57.7u l=57.7u
xc_main4 zero vss cap_cmim w=57.7u l=57.7u
xc_main5 zero vss cap_cmim w=57.7u l=57.7u
xc_main6 zero vss cap_cmim w=57.7u l=57.7u
xc_main7 zero vss cap_cmim w=57.7u l=57.7u
xc_main8 zero vss cap_cmim w=57.7u l=57.7u

* RIPPLE CAPACITOR
* Only 1.1 pF is placed here. The oscillator tuning port adds 0.2 to 0.4 pF,
* which brings C2 to at most 1.4 pF with the varactor at its largest. With
* cap_wcs the plate alone grows to 1.2 pF, so C2 can reach 1.6 pF at ss.
xc_ripple vtune vss cap_cmim w=27.05u l=27.05u $ 1.1 pF

.ends loop_filter
