# COMET build and sign-off
PYTHON ?= python3
CONFIG := signoff/comet.toml

.PHONY: generated all setup cells cases tables test unit signoff sim long opens-sweep window-margin chain-check noise clean

all: cells cases

setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make patch >/dev/null
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt

# regenerate the regular netlists and the open cases from their scripts
cells:
	$(PYTHON) cells/generate.py

cases:
	$(PYTHON) tests/cases/opens/make_cases.py

tables:
	$(PYTHON) tables/make_tables.py

unit:
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run $(CONFIG)

# the committed netlists must be what their generators write
generated: all
	git diff --exit-code -- cells tests/cases

test: generated unit signoff

# one bench at one corner while working, for example: make sim BENCH=smoke CORNER=tt
BENCH ?= smoke
CORNER ?= tt
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# benches too long for CI, for example: make long BENCH=pattern CORNER=ss_cold
long:
	signoff sim benches/long.toml $(BENCH) --corner $(CORNER)

# the 63-case sweep: 21 open locations at 10 kOhm, 100 kOhm and 1 MOhm, typical corner
opens-sweep:
	OPEN_VALUES="10k 100k 1meg" signoff sim benches/long.toml opens --corner tt

# the sample close moved later and earlier at every corner, with the open and a fault-free compare
# the five corners side by side in one signoff run (one report folder), two swept copies each
window-margin:
	WINDOW_WORKERS=2 signoff sim benches/long.toml window -j 5 --corner ss_cold,sf_hot,tt,ff_cold,fs_hot

# the chain deck on the nominal netlist against the macro's smoke figures, at tt and sf_hot
chain-check:
	signoff sim benches/long.toml chaincheck -j 2 --corner tt,sf_hot

# the sensor's noise at the pair gates at the five corners, from .noise runs of each phase
noise:
	$(PYTHON) benches/noise/run.py

clean:
	rm -rf build
