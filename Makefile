CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic layout staircase test review crossings clean

all: logic staircase

logic: build/dawpa_logic.vvp

build/dawpa_logic.vvp: rtl/dawpa_logic.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# the staircase characterises the blocks, runs the transistors and then the model on the same levels
staircase: logic layout
	signoff sim signoff/dawpa.toml staircase --corner tt > build/staircase-tt.log || true
	cat build/signoff/dawpa.sim.staircase/spec/staircase/tt/command.log
	cat build/staircase-tt.log
	grep -q '^row code_typical, met' build/staircase-tt.log
	grep -q '^row code_corners, met' build/staircase-tt.log
	grep -q '^row model_agreement, met' build/staircase-tt.log

# the small stage-1 configuration runs first, and every configuration runs even when one before it fails
test: logic layout
	python3 -m pytest -q tests
	@status=0; \
	for config in $(filter %_stage1.toml,$(CONFIGS)) $(filter-out %_stage1.toml,$(CONFIGS)); do \
		signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
		tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || status=1; \
	done; \
	exit $$status

# design-review benches that no row reads, so signoff run skips them
review: logic layout
	for corner in tt ss_hot ss_cold ff_cold; do \
		signoff sim signoff/dawpa.toml gate --corner $$corner; \
		signoff sim signoff/dawpa.toml step --corner $$corner; \
		signoff sim signoff/dawpa.toml eoc --corner $$corner; \
	done

# each block's shortest bench once at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES := startup gate hysteresis step loop eoc
CROSSING_CORNERS := ff_hot_low ss_cold_bcs ff_cold_wcs
crossings: logic layout
	for bench in $(CROSSING_BENCHES); do \
		signoff sim review/crossings.toml $$bench --corner $$(echo $(CROSSING_CORNERS) | tr ' ' ,) --out build/crossings/$$bench || true; \
	done
	python3 tools/crossings.py --benches "$(CROSSING_BENCHES)" --corners "$(CROSSING_CORNERS)"

clean:
	rm -rf build

# stage 1 drawn from its schematic, always redrawn as the circuits change
# give each klayout run its own TMPDIR, since the kit's PCell library writes a fixed file there at every start
layout:
	mkdir -p build/layout
	tmp=$$(mktemp -d $(CURDIR)/build/klayout.XXXXXX) && \
	TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/dawpa_stage1.py && \
	rm -rf $$tmp
