CONFIG := signoff/skovel.toml
CORNER ?= tt

.PHONY: all test signoff sim plots clean

all: test

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# one bench at one corner while designing: make sim BENCH=osc CORNER=ss
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
