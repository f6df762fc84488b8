CONFIG := signoff/vetsample.toml
BENCHES := power ramp sine settle noise offset powerup headroom powerdown
PYTHON := python3
PIP_FLAGS := --quiet --disable-pip-version-check --no-cache-dir --root-user-action=ignore

.PHONY: all deps typical test unit signoff clean

all: typical

deps:
	$(PYTHON) -m pip install $(PIP_FLAGS) -r requirements.txt

# every bench once at the typical corner, then the table signoff leaves for each
typical: deps
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --out build/typical/$$bench | head -n 1 || exit 1; \
	done

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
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
