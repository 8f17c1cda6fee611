# below-rail job control. `make` runs the CI sample; `make test` runs the unit tests.
PYTHON ?= python3
JOBS ?= $(shell nproc)
CELLS ?= sg13g2_dfrbp_1,sg13g2_buf_1,sg13g2_buf_2,sg13g2_buf_8,sg13g2_buf_16
CORNERS ?= typ_1p20V_25C,tt_0p60V_m40C
NETLISTS = $(foreach cell,$(subst $(comma), ,$(CELLS)),build/extracted/$(cell).spice)
comma := ,

.PHONY: all ci-sample extract lib reduce-check test signoff publish clean install

all: ci-sample

# the package and its Python dependencies, once per checkout
build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	mkdir -p build && touch $@

install: build/.installed

ci-sample: lib reduce-check

# every test net: moments against AWE, then the exact realisation against the full net in ngspice,
# driven through 1 kohm and by its own driver cell at each CI corner, loaded by the fresh libraries'
# pin capacitances, and OpenSTA's tree SPEF against its full SPEF
REDUCE_NETS = star h_tree chain star_unequal mesh one_resistor pin_on_driver stub ladder2 fanout4 three_nets
REDUCE_CHECK = --awe --check both --libraries build/lib --corners $(CORNERS)

build/extracted/%.spice:
	signoff extract signoff/ci.toml $*

extract: $(NETLISTS)

lib: install extract
	$(PYTHON) -m belowrail char --cells $(CELLS) --corners $(CORNERS) --jobs $(JOBS) \
		--out build/lib --report build/reports

reduce-check: install extract
	for net in $(REDUCE_NETS); do \
		$(PYTHON) -m belowrail reduce tests/cases/net_$$net.spef $(REDUCE_CHECK) || exit 1; done
	for lines in coupled_lines_10 coupled_lines_rc_10; do \
		$(PYTHON) -m belowrail reduce tests/cases/net_$$lines.spef --couple line_a,line_b $(REDUCE_CHECK) \
			|| exit 1; done

test: install extract
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/ci.toml

# copy the freshly built CI libraries and their reports over the committed ones
publish:
	for corner in $(subst $(comma), ,$(CORNERS)); do \
		mkdir -p lib/$$corner && cp build/lib/$$corner/*.lib lib/$$corner/ && \
		cp build/reports/char-$$corner.md reports/; done

clean:
	rm -rf build
