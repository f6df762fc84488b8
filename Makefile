CONFIG := signoff/vetsample.toml
BENCHES := model levels power ramp sine settle supply noise offset powerup headroom powerdown clocks
CROSSING_CORNERS := sf_cold fs_hot ff_low_hot tt_low_cold ss_cold_passives_low ff_hot_passives_high
CROSSING_BENCHES := levels clocks sine ramp settle headroom
RELEASES := 1.5u,1.5125u,1.525u,1.5375u,1.55u,1.5625u,1.575u,1.5875u
JOBS ?= $(shell nproc)
PYTHON := python3
PIP_FLAGS := --quiet --disable-pip-version-check --no-cache-dir --root-user-action=ignore

.PHONY: all deps gds lef picture figures typical test unit signoff crossings releases offset-split clean

all: typical

deps:
	$(PYTHON) -m pip install $(PIP_FLAGS) -r requirements.txt

# layouts of the core, drawn from source
gds:
	@mkdir -p build/gds
	$(PYTHON) layout/core.py build/gds

# abstract of the top cell for a chip-level place and route, from the GDS
lef: gds
	@for cell in vetsample vetsample_pd; do \
		echo "magic: abstract of $$cell"; \
		CELL=$$cell magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl \
			> build/lef_$$cell.log 2>&1 || { cat build/lef_$$cell.log; exit 1; }; \
		test -s build/lef/$$cell.lef || { echo "error: no build/lef/$$cell.lef" >&2; exit 1; }; \
	done

# the pictures of the top cells in the documentation
picture: gds
	$(PYTHON) layout/picture.py build/gds/vetsample.gds doc/layout.png 1000
	$(PYTHON) layout/picture.py build/gds/vetsample_pd.gds doc/layout_pd.png 1000

# the datasheet's plots, from the run folders of the last sign-off run of signoff/vetsample.toml
figures: deps
	$(PYTHON) doc/figures.py build/signoff/vetsample/spec doc

# every bench once at the typical corner, JOBS at a time, each printed as it ends
typical: deps gds
	@mkdir -p build/typical
	@printf '%s\n' $(BENCHES) | xargs -P $(JOBS) -I{} sh -c 'signoff sim $(CONFIG) {} --corner tt \
		--out build/typical/{} > build/typical/{}.log 2>&1; status=$$?; grep -v "^Not a sign-off" build/typical/{}.log; \
		exit $$status'

unit: deps lef
	$(PYTHON) -m pytest -q tests

# every configuration at once, each into a log of its own, printed in order once all have ended,
# so that the short configurations take the cores that the faults of the long one leave idle
signoff: deps lef
	@mkdir -p build/logs; \
	configs=$$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); \
	for config in $$configs; do \
		name=$$(basename $$config .toml); \
		rm -f build/logs/$$name.log build/logs/$$name.status; \
		( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; \
		  echo "signoff run $$config ended" ) & \
	done; \
	wait; \
	status=0; \
	for config in $$configs; do \
		name=$$(basename $$config .toml); \
		cat build/logs/$$name.log; \
		test "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 || { echo "error: signoff run $$config did not pass"; status=1; }; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: unit signoff

# each block's shortest bench and the whole circuit at every crossing of the ranges, once
crossings: deps gds
	@mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do echo $$bench $$corner; done; done | \
	xargs -P $(JOBS) -n 2 sh -c 'signoff sim signoff/crossings/all.toml $$0 --corner $$1 --out build/crossings/$$0.$$1 \
		> build/crossings/$$0.$$1.log 2>&1; grep -h "^$$0 $$1" build/crossings/$$0.$$1.log || echo "$$0 $$1: no figures"' | \
	sort > build/crossings/results.txt
	@cat build/crossings/results.txt
	@! grep -q "no figures" build/crossings/results.txt

# unit mismatch sigmas and the offset sensitivity of each device group, on the schematic
offset-split: deps
	@mkdir -p build/offset
	signoff sim signoff/analysis/offset.toml unit_sigma --corner tt --schematic --samples 30 --out build/offset/unit_sigma
	signoff sim signoff/analysis/offset.toml offset_split --corner tt --schematic --out build/offset/offset_split

# the whole circuit released from power-down at eight phases of clk, at tt, ss_cold and sf_cold
releases: deps gds
	@mkdir -p build/releases
	@printf '%s\n' "$(CONFIG) tt" "$(CONFIG) ss_cold" "signoff/crossings/all.toml sf_cold" | \
	xargs -P 3 -L 1 sh -c 'signoff sim $$0 powerup --corner $$1 --at release=$(RELEASES) --out build/releases/$$1 \
		> build/releases/$$1.log 2>&1; grep -h "^powerup" build/releases/$$1.log || echo "powerup $$1: no figures"' | \
	sort > build/releases/results.txt
	@cat build/releases/results.txt
	@! grep -q "no figures" build/releases/results.txt

clean:
	rm -rf build
