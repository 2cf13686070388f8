CONFIG := signoff/skovel.toml
CORNER ?= tt

.PHONY: all check test signoff sim sweep clean

all: test

# the project's test command: unit tests, then the whole sign-off
check: test signoff

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# one bench at one corner while designing: make sim BENCH=osc CORNER=ss
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# long characterisation runs kept out of CI: make sweep BENCH=coarse CORNER=ss
sweep:
	signoff sim benches/sweeps.toml $(BENCH) --corner $(CORNER)
