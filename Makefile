PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LEAVES := vco_bias vco_core vco_tune coil prescaler counter cal_count pfd cp loop_filter out_buffer vtune_window
LEVELS := vco divider pll
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: check netlist layout layout-plot test signoff loop dev-loop loop-forty temperature-drift temperature-crossing plot-loop crossings pfd-reset pending clean

# BUILD
netlist: build/pll.spice

build/pll.spice: $(LEAVES:%=blocks/%.sp) $(LEVELS:%=blocks/%.inc) benches/netlist_check.py
	$(PYTHON) benches/netlist_check.py $@

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

# Every bench command starts at once, and dayguard's own pool gives their ngspice runs the machine's cores, the
# loop bench's first.
SIGNOFF_JOBS := 48

signoff:
	@set -e; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

# The bank's layout; the GDS is a build product and is not committed.
layout: build/gds/vco_tune.gds

build/gds/vco_tune.gds: layout/vco_tune.py
	$(KLAYOUT_PYTHON) layout/vco_tune.py $@

layout-plot: build/gds/vco_tune.gds
	$(KLAYOUT_PYTHON) layout/plot.py $< doc/plots/vco_tune_layout.png

# The pending list is printed even when the sign-off fails, and the failure is kept.
check: netlist layout test
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; $(MAKE) --no-print-directory pending; exit $$status

# DESIGN RUNS
loop:
	signoff sim signoff/pll.toml loop --corner tt

# The development deck at one corner: make dev-loop CORNER=ss KVCO=-480.6e6 VCENTRE=0.545 BAND=6
CORNER ?= tt
KVCO ?= -300e6
VCENTRE ?= 0.6
BAND ?= 6
DEV_RES_tt := res_typ
DEV_CAP_tt := cap_typ
DEV_HBT_tt := hbt_typ
DEV_TEMP_tt := 27
DEV_VDD_tt := 1.2
DEV_RES_ss := res_wcs
DEV_CAP_ss := cap_wcs
DEV_HBT_ss := hbt_wcs
DEV_TEMP_ss := 125
DEV_VDD_ss := 1.14
DEV_RES_ff := res_bcs
DEV_CAP_ff := cap_bcs
DEV_HBT_ff := hbt_bcs
DEV_TEMP_ff := -40
DEV_VDD_ff := 1.26

define corner_header
	printf '* $(CORNER)\n.lib $(MODELS)/cornerMOSlv.lib mos_$(CORNER)\n.lib $(MODELS)/cornerMOShv.lib mos_$(CORNER)\n.lib $(MODELS)/cornerRES.lib $(DEV_RES_$(CORNER))\n.lib $(MODELS)/cornerCAP.lib $(DEV_CAP_$(CORNER))\n.lib $(MODELS)/cornerHBT.lib $(DEV_HBT_$(CORNER))\n.lib $(MODELS)/cornerDIO.lib dio_$(CORNER)\n.include $(MODELS)/sg13g2_bondpad.lib\n.option seed=1 method=trap\n.temp $(DEV_TEMP_$(CORNER))\n.param vdd=$(DEV_VDD_$(CORNER))\n' > $(1)/header.spice
endef
corner_environment = SIGNOFF_HEADER=$(CURDIR)/$(1)/header.spice SIGNOFF_NETLIST=$(CURDIR)/$(1)/leaves.spice \
	SIGNOFF_DIR=$(CURDIR)/$(1) SIGNOFF_VDD=$(DEV_VDD_$(CORNER)) SIGNOFF_CORNER=$(CORNER) SIGNOFF_TEMP=$(DEV_TEMP_$(CORNER))

dev-loop: blocks/pfd.sp blocks/cp.sp blocks/loop_filter.sp blocks/vco_tune.sp blocks/vtune_window.sp
	mkdir -p build/dev/$(CORNER)
	cat $^ > build/dev/$(CORNER)/leaves.spice
	$(call corner_header,build/dev/$(CORNER))
	$(call corner_environment,build/dev/$(CORNER)) \
	$(PYTHON) benches/loop.py --behavioural --kvco=$(KVCO) --vcentre=$(VCENTRE) --band=$(BAND)

# Forty transistor cycles after a 250 ps step, with their twin, at one corner, as the sign-off runs them at tt.
LOOP_LEAVES := vco_bias vco_core vco_tune coil prescaler counter pfd cp loop_filter out_buffer vtune_window
loop-forty: $(LOOP_LEAVES:%=blocks/%.sp)
	mkdir -p build/forty/$(CORNER)
	cat $^ > build/forty/$(CORNER)/leaves.spice
	$(call corner_header,build/forty/$(CORNER))
	$(call corner_environment,build/forty/$(CORNER)) \
	$(PYTHON) benches/loop.py --forty > build/forty/$(CORNER)/figures.txt; status=$$?; cat build/forty/$(CORNER)/figures.txt; exit $$status

clean:
	rm -rf build

temperature-drift: build/pll.spice
	$(PYTHON) benches/temperature_drift.py build/pll.spice tracking

temperature-crossing: build/pll.spice
	$(PYTHON) benches/temperature_drift.py build/pll.spice crossing --corners tt --vdd 1.14 1.26

pfd-reset:
	@set -e; for corner in tt ss ff; do signoff sim signoff/pll.toml pfd_reset --corner $$corner; done

crossings:
	mkdir -p build
	$(PYTHON) benches/crossings.py | tee build/crossings.log
	$(PYTHON) benches/crossings.py --benches pump pfd_reset --crossings analog_low_digital_high analog_high_digital_low \
		| tee -a build/crossings.log
	$(PYTHON) benches/crossings.py --benches model --crossings slow_cold | tee -a build/crossings.log

plot-loop:
	$(PYTHON) benches/plot_loop.py build/signoff/pll.sim.loop/spec/loop/tt/phase_error_ps.txt doc/plots/loop_step_tt.png \
		--label "signoff sim signoff/pll.toml loop --corner tt, hardened mode, schematic"
