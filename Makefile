export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export MPLCONFIGDIR ?= /tmp/matplotlib-$(USER)

PYTHON ?= python3
CONFIG = signoff/flash_adc.toml
ENCODER_RTL = rtl/encoder.sv rtl/encoder_demux.sv rtl/encoder_bubble.sv rtl/encoder_gray.sv rtl/encoder_binary.sv

.PHONY: all test typical stitch-check adc-mismatch signoff plot tables track-offsets offset-corners neutraliser-window encoder_bench encoder_reset encoder_cosim_check divider_check clock-check crossings metastability clean

all: build/encoder.vvp

# BUILD
build/encoder.vvp: benches/encoder_cosim.sv $(ENCODER_RTL)
	mkdir -p build
	iverilog -g2012 -o $@ benches/encoder_cosim.sv $(ENCODER_RTL)

# TESTS
test: build/encoder.vvp
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	$(MAKE) --no-print-directory encoder_bench encoder_reset encoder_cosim_check

encoder_bench:
	benches/encoder_run.sh encoder_bench build/encoder_bench

encoder_reset:
	benches/encoder_run.sh encoder_reset build/encoder_reset

# The deck names the compiled encoder as ./build/encoder.vvp, so it runs from the top folder.
encoder_cosim_check: build/encoder.vvp
	ngspice -b benches/encoder_cosim_check.sp > build/encoder_cosim_check.log 2>&1
	grep -E '^wrong_codes = ' build/encoder_cosim_check.log
	grep -q -E '^wrong_codes = 0(\.0+e\+00)?$$' build/encoder_cosim_check.log

# CONVERTER AT TYPICAL
typical: build/encoder.vvp
	signoff sim $(CONFIG) adc --corner tt

# The record in two chunks against the same record in one run, at tt (doc/whole_circuit_record.md).
# signoff sim exits 1 while model_agreement and power_stretch stand open, so its status is
# ignored here and the records it writes are read instead; a run that wrote none fails below.
stitch-check: build/encoder.vvp
	-signoff sim $(CONFIG) adc --corner tt --out build/adc_chunks
	-ADC_CHUNKS=1 signoff sim $(CONFIG) adc --corner tt --out build/adc_continuous
	$(PYTHON) benches/stitch_check.py build/adc_chunks/spec/adc/tt/codes.json build/adc_continuous/spec/adc/tt/codes.json

# One die's mismatch in the whole converter at tt, seed 1 (doc/whole_circuit_record.md). It keeps every
# parallel copy of the slice, so it runs in four chunks to stay inside the bench's 30 minutes.
adc-mismatch: build/encoder.vvp
	-ADC_MISMATCH_SEED=1 ADC_CHUNKS=4 signoff sim $(CONFIG) adc --corner tt --out build/adc_mismatch
	grep -E '^(sndr_db|max_error_lsb|power_mw|cpu_s) = ' build/adc_mismatch/spec/adc/tt/command.log
	test -s build/adc_mismatch/spec/adc/tt/codes.json

# Redraws the committed plot from the last typical run.
# CODES names another run's record, for example build/signoff/flash_adc/spec/adc/tt/codes.json after make signoff.
CODES ?= build/signoff/flash_adc.sim.adc/spec/adc/tt/codes.json
plot:
	$(PYTHON) -m flashadc.plot $(CODES) doc/adc_tt.png \
	  --title "Reordered codes and difference wave, schematic, tt"

signoff: build/encoder.vvp
	signoff run $(CONFIG)

# SIZING TABLES
tables:
	$(PYTHON) sizing/mos_gmid.py
	$(PYTHON) sizing/hbt_gmic.py
	$(PYTHON) sizing/latch_delay.py

# TRACK-MODE OFFSETS
track-offsets:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_track_offsets.py
	$(PYTHON) benches/track_offsets.py

# OFFSET AT EVERY CORNER
# The offset row is judged at tt alone, but the model's DNL and INL rows take the offsets of
# every corner (doc/clocked_offset.md). signoff sim exits 1 when a corner is over the row's
# limit, so the target prints the row line and fails only where a corner gave no sigma.
# fast_hot runs a second draw of 30 samples (--seed 2), pooled with the first, since one draw
# of 30 leaves the sigma about 13% uncertain.
OFFSET_CORNERS = tt slow_cold fast_hot
OFFSET_JOBS ?= 2
OFFSET_OUT ?= build/offset_corners

offset-corners:
	mkdir -p $(OFFSET_OUT)
	for corner in $(OFFSET_CORNERS); do \
	  signoff sim $(CONFIG) offset --corner $$corner -j $(OFFSET_JOBS) --out $(OFFSET_OUT)/$$corner \
	    > $(OFFSET_OUT)/$$corner.log 2>&1; \
	  echo "$$corner: $$(grep -E '^row offset_sigma' $(OFFSET_OUT)/$$corner.log)"; \
	done
	signoff sim $(CONFIG) offset --corner fast_hot --seed 2 -j $(OFFSET_JOBS) --out $(OFFSET_OUT)/fast_hot_seed2 \
	  > $(OFFSET_OUT)/fast_hot_seed2.log 2>&1; true
	for corner in $(OFFSET_CORNERS); do \
	  grep -E '^row offset_sigma, .*: [0-9.]+ mV' $(OFFSET_OUT)/$$corner.log | grep -q -v 'not measured' \
	    || { echo "offset-corners: no sigma at $$corner, see $(OFFSET_OUT)/$$corner.log"; exit 1; }; \
	done
	$(PYTHON) benches/pooled_offset.py fast_hot $(OFFSET_OUT)/fast_hot $(OFFSET_OUT)/fast_hot_seed2

# NEUTRALISER WINDOW
# Held hysteresis over the neutraliser's value +-1 fF and 2 fF of one-sided coupling either
# way, at the three corners (doc/neutraliser_window.md).
WINDOW_JOBS ?= 3
neutraliser-window:
	$(PYTHON) benches/neutraliser_window.py --jobs $(WINDOW_JOBS)

# METASTABILITY
# Resolve time against overdrive from the slice's balance point at slow_cold, with its fit and the
# rate of undecided comparisons at the demux capture (doc/metastability.md). It takes about 22 minutes.
metastability:
	signoff sim $(CONFIG) metastability --corner slow_cold --out build/metastability

# DIVIDER
# The deck holds no models, so each corner folder gets the kit's .spiceinit and a corner file.
DIVIDER_CORNERS = tt:mos_tt:1.2:27 slow_cold:mos_ss:1.08:-20 fast_hot:mos_ff:1.32:85

divider_check: cells/divider.spice benches/divider_check.sp
	set -e; for corner in $(DIVIDER_CORNERS); do \
	  set -- $$(echo $$corner | tr ':' ' '); \
	  folder=build/divider_check/$$1; \
	  mkdir -p $$folder/run; \
	  ln -sfn $(CURDIR)/cells $$folder/cells; \
	  cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$folder/run/; \
	  printf '* corner %s\n.lib cornerMOSlv.lib %s\n.param vdd_d = %s\n.temp %s\n' $$1 $$2 $$3 $$4 > $$folder/run/corner.spice; \
	  echo "corner $$1"; \
	  (cd $$folder/run && ngspice -b $(CURDIR)/benches/divider_check.sp corner.spice > divider_check.log 2>&1); \
	  grep -E '^(period_ns|duty_cycle|rise_delay_ns|fall_delay_ns) = ' $$folder/run/divider_check.log; \
	  test $$(grep -c -E '^(period_ns|duty_cycle|rise_delay_ns|fall_delay_ns) = ' $$folder/run/divider_check.log) -eq 4; \
	done

# CLOCK TREE
# The deck takes its models from a header, as in signoff, so a header is written for each corner.
CLOCK_CORNERS = tt slow_cold fast_hot
clock_header_tt = mos_tt hbt_typ res_typ cap_typ 27 1.8 1.2
clock_header_slow_cold = mos_ss hbt_wcs res_wcs cap_wcs -20 1.71 1.08
clock_header_fast_hot = mos_ff hbt_bcs res_bcs cap_bcs 85 1.89 1.32

clock-check: $(foreach corner,$(CLOCK_CORNERS),build/clock/check_$(corner).log)

build/clock/check_%.log: benches/clock_tree_check.sp cells/clock_tree.spice cells/bias.spice
	mkdir -p build/clock
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/clock/
	set -- $(clock_header_$*); { head -1 $<; \
	  printf '.lib cornerMOSlv.lib %s\n.lib cornerMOShv.lib %s\n.lib cornerHBT.lib %s\n' $$1 $$1 $$2; \
	  printf '.lib cornerRES.lib %s\n.lib cornerCAP.lib %s\n.temp %s\n.param vdd=%s vdd_d=%s\n' $$3 $$4 $$5 $$6 $$7; \
	  tail -n +2 $< | sed 's#\.\./cells/#$(CURDIR)/cells/#'; } > build/clock/check_$*.sp
	cd build/clock && ngspice -b check_$*.sp > check_$*.log 2>&1
	grep -E '^[a-z_0-9]+ = ' $@

# CROSSINGS
# Each block's short benches once at the crossings beyond the three corners, outside CI
# (doc/crossings.md). A bench that misses a row there still leaves its figures, so the status of
# signoff sim is kept in each log and the summary reads the figures.
CROSSING_CORNERS = slow_cold fast_hot_low_supply slow_devices_fast_passives fast_devices_slow_passives
CROSSING_BENCHES = resolve hysteresis headroom bias cml2cmos offset
CROSSING_RUNS = $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).log))
clock_header_fast_hot_low_supply = mos_ff hbt_bcs res_bcs cap_bcs 85 1.71 1.08
clock_header_slow_devices_fast_passives = mos_ss hbt_wcs res_bcs cap_bcs -20 1.71 1.08
clock_header_fast_devices_slow_passives = mos_ff hbt_bcs res_wcs cap_wcs 85 1.89 1.32

crossings: $(CROSSING_RUNS) $(foreach corner,$(CROSSING_CORNERS),build/clock/check_$(corner).log)
	$(MAKE) --no-print-directory divider_check DIVIDER_CORNERS="slow_cold:mos_ss:1.08:-20 fast_hot_low_supply:mos_ff:1.08:85"
	for run in $(CROSSING_RUNS); do echo "$$run"; grep -E '^(row|[a-z]+ [a-z_]+:)' $$run || true; done

# The offset runs the nominal slice, since a crossing is one run and not a Monte Carlo.
build/crossings/%.log:
	mkdir -p build/crossings
	set -- $$(echo $* | tr '.' ' '); \
	  samples=$$(test $$1 = offset && echo "--samples 0"); \
	  signoff sim signoff/crossings.toml $$1 --corner $$2 $$samples --out build/crossings/$$1/$$2 > $@ 2>&1; \
	  echo "status $$?" >> $@

clean:
	rm -rf build
