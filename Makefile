CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic staircase test review clean

all: logic staircase

logic: build/dawpa_logic.vvp

build/dawpa_logic.vvp: rtl/dawpa_logic.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

staircase: logic
	signoff sim signoff/dawpa.toml staircase --corner tt
	cat build/signoff/dawpa.sim.staircase/spec/staircase/tt/post.log

test: logic
	python3 -m pytest -q tests
	@for config in $(CONFIGS); do \
		signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
		tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || exit 1; \
	done

# design-review benches that no row reads, so signoff run skips them
review: logic
	for corner in tt ss_hot ss_cold ff_cold; do \
		signoff sim signoff/dawpa.toml gate --corner $$corner; \
		signoff sim signoff/dawpa.toml eoc --corner $$corner; \
	done

clean:
	rm -rf build
