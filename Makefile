# rutsine

CONFIG := signoff/rutsine.toml
CORNER ?= tt

.PHONY: setup sine test bench signoff pending clean

# install the packages that the scripts use
setup:
	apt-get update -qq && apt-get install -y -qq tcl8.6 tcllib make

# run the whole-circuit sine bench at one corner and print its figures
sine:
	signoff sim $(CONFIG) sine --corner $(CORNER) --samples 0

# run one bench at one corner: make bench BENCH=cmp CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# run the measurement scripts' tests
test:
	tclsh tests/all.tcl

# run the whole sign-off
signoff:
	signoff run $(CONFIG)

pending:
	cat signoff/pending

clean:
	rm -rf build
