CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic layout extracted staircase test review crossings clean

all: logic staircase

logic: build/dawpa_logic.vvp

build/dawpa_logic.vvp: rtl/dawpa_logic.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# the staircase characterises the blocks, runs the transistors and then the model on the same levels
staircase: logic extracted
	signoff sim signoff/dawpa.toml staircase --corner tt > build/staircase-tt.log || true
	cat build/signoff/dawpa.sim.staircase/spec/staircase/tt/command.log
	cat build/staircase-tt.log
	grep -q '^row code_typical, met' build/staircase-tt.log
	grep -q '^row code_corners, met' build/staircase-tt.log
	grep -q '^row model_agreement, met' build/staircase-tt.log

# the staircase on a second set of levels drawn once with a fixed seed, at every corner, outside CI
levels: logic extracted
	signoff sim signoff/dawpa.toml levels --corner tt,ss_hot,ss_cold,ff_cold --out build/levels || true
	python3 tools/levels.py record --runs build/levels

# hysteresis under 30 fixed-seed mismatch samples at the hot slow and cold fast corners, outside CI
mismatch: logic extracted
	signoff sim review/mismatch.toml comparator hysteresis --corner ss_hot,ff_cold --samples 30 --out build/mismatch \
		| tee build/mismatch.log

# the reference bench behind 200 Ohm and 2 nH at every corner, outside CI
references: logic extracted
	signoff sim signoff/dawpa.toml references --corner tt,ss_hot,ss_cold,ff_cold --at rsource=200 \
		--out build/references-200 | tee build/references-200.log

# trip-point conversions under the logic's trtol of 1 and under xtrtol 7 with a 1 ns step, at every corner, outside CI
STEP_CORNERS := tt ss_hot ss_cold ff_cold
stepcontrol: logic extracted
	python3 tools/stepcontrol.py deck trtol1 build/stepcontrol/conversion_trtol1.sp
	python3 tools/stepcontrol.py deck xtrtol7 build/stepcontrol/conversion_xtrtol7.sp
	signoff sim review/stepcontrol.toml conversion_trtol1 conversion_xtrtol7 --corner $$(echo $(STEP_CORNERS) | tr ' ' ,) \
		--out build/stepcontrol/runs || true
	status=0; for corner in $(STEP_CORNERS); do \
		echo "$$corner:"; \
		python3 tools/stepcontrol.py compare build/stepcontrol/runs/spec/conversion_trtol1/$$corner/post.log \
			build/stepcontrol/runs/spec/conversion_xtrtol7/$$corner/post.log || status=1; \
	done; exit $$status

# the small stage-1 configuration runs first, and every configuration runs even when one before it fails
test: logic extracted
	python3 -m pytest -q tests
	@status=0; \
	for config in $(filter %_stage1.toml,$(CONFIGS)) $(filter-out %_stage1.toml,$(CONFIGS)); do \
		signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
		tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || status=1; \
	done; \
	exit $$status

# design-review benches that no row reads, so signoff run skips them
review: logic extracted
	for corner in tt ss_hot ss_cold ff_cold; do \
		signoff sim signoff/dawpa.toml gate --corner $$corner; \
		signoff sim signoff/dawpa.toml step --corner $$corner; \
		signoff sim signoff/dawpa.toml references --corner $$corner; \
		signoff sim signoff/dawpa.toml refbuf --corner $$corner; \
	done

# each block's shortest bench once at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES := startup gate hysteresis step loop eoc
CROSSING_CORNERS := ff_hot_low ss_cold_bcs ff_cold_wcs
crossings: logic extracted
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

# stage 1 extracted and its parallel fingers merged, fresh after every layout, for every bench and for pex and lvs
extracted: layout
	rm -f build/extracted/dawpa_stage1.spice build/extracted/dawpa_stage1.merged.spice
	tmp=$$(mktemp -d $(CURDIR)/build/klayout.XXXXXX) && \
	TMPDIR=$$tmp signoff extract -D merged= --out build/extracted/logs signoff/dawpa_stage1.toml dawpa_stage1 && \
	rm -rf $$tmp
	python3 tools/merge_fingers.py build/extracted/dawpa_stage1.spice build/extracted/dawpa_stage1.merged.spice
