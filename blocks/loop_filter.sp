.subckt loop_filter vtune vss vdda preset

* SERIES BRANCH
* rppd and cap_cmim both move by 10% and in the same direction at ss and ff,
* so the zero lies between 400 kHz and 600 kHz (480 kHz at tt) and the
* crossover follows R. Neither part is trimmed. R and C1 were 7.1 kohm and
* 40 pF until the varactor node's 1 pF behind 0.82 kohm joined C2; the lower
* R and larger C1 hold 55 degrees at 470 MHz/V at ss with it.
xr_zero vtune zero vss rppd w=2u l=42.3u b=0 $ 5.5 kohm at 260 ohm/sq, 2 um wide so the heads add little
xc_main1 zero vss cap_cmim w=57.7u l=57.7u $ C1 = 60 pF as twelve 5 pF plates
xc_main2 zero vss cap_cmim w=57.7u l=57.7u
xc_main3 zero vss cap_cmim w=57.7u l=57.7u
xc_main4 zero vss cap_cmim w=57.7u l=57.7u
xc_main5 zero vss cap_cmim w=57.7u l=57.7u
xc_main6 zero vss cap_cmim w=57.7u l=57.7u
xc_main7 zero vss cap_cmim w=57.7u l=57.7u
xc_main8 zero vss cap_cmim w=57.7u l=57.7u
xc_main9 zero vss cap_cmim w=57.7u l=57.7u
xc_main10 zero vss cap_cmim w=57.7u l=57.7u
xc_main11 zero vss cap_cmim w=57.7u l=57.7u
xc_main12 zero vss cap_cmim w=57.7u l=57.7u

* RIPPLE CAPACITOR
* The varactor node adds about 1 pF behind 0.82 kohm. Cutting this plate to 0.2 pF
* instead of moving R and C1 halved the pump's gain at the top of its range, because
* vtune then moved too far within each pulse.
xc_ripple vtune vss cap_cmim w=27.05u l=27.05u $ 1.1 pF

* PRESET BYPASS
* A switch across R while preset is high lets the preset charge C1 directly. Through R
* alone C1 needs 4 R C1 (over 1.1 us) to come within 10 mV of the preset.
xm_preset_n preset_b preset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u $ static control
xm_preset_p preset_b preset vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u $ static control
xm_bypass_n vtune preset zero vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.5p as=2.25p pd=11.5u ps=17.3u $ about 200 ohm with the PMOS at mid-supply
xm_bypass_p vtune preset_b zero vdda sg13_lv_pmos w=20u l=0.13u ng=8 ad=3p as=3.75p pd=23u ps=28.8u

.ends loop_filter
