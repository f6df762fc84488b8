CONFIG := signoff/vetsample.toml
BENCHES := levels power ramp sine settle noise offset powerup headroom powerdown clocks
PYTHON := python3
PIP_FLAGS := --quiet --disable-pip-version-check --no-cache-dir --root-user-action=ignore

.PHONY: all deps gds typical test unit signoff clean

all: typical

deps:
	$(PYTHON) -m pip install $(PIP_FLAGS) -r requirements.txt

# layouts of the core, drawn from source
gds:
	@mkdir -p build/gds
	$(PYTHON) layout/core.py build/gds

# every bench once at the typical corner, with its figures and rows
typical: deps gds
	@mkdir -p build
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --out build/typical/$$bench > build/typical.$$bench.log 2>&1; \
		status=$$?; grep -v '^Not a sign-off' build/typical.$$bench.log; \
		[ $$status -eq 0 ] || exit $$status; \
	done

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: deps gds
	@status=0; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: unit signoff

clean:
	rm -rf build
