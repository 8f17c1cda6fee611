# below-rail job control. `make` runs the CI sample; `make test` runs the unit tests;
# `make release` builds release libraries into lib/<corner>/; `make check-constraints` runs the
# independent check of the committed timing checks in CI, `make check-constraints-release` the release
# check whose reports are committed.
PYTHON ?= python3
JOBS ?= $(shell nproc)
# The CI sample: sg13g2_dfrbp_1's delay arcs at the CI corners. Its timing checks and the buffers are
# built by `make release` into lib/<corner>/ and judged there (reports/ci-budget.md gives the rule).
CELLS ?= sg13g2_dfrbp_1
CORNERS ?= typ_1p20V_25C,tt_0p60V_m40C
# a release batch: the cells and corners it builds, whole libraries, one file per corner
RELEASE_CELLS ?= sg13g2_dfrbp_1
RELEASE_CORNERS ?= tt_0p44V_m40C,tt_0p30V_125C
# CHECKS=--checks measures the timing checks too (sg13g2_dfrbp_1)
CHECKS ?=
# corners whose committed library carries timing checks, checked in CI; at tt_0p60V_m40C recovery and
# the pulse widths are written (setup, hold and removal are left out, with their figures in signoff/pending)
CHECK_CORNERS ?= typ_1p20V_25C,tt_0p60V_m40C
comma := ,
# the cells that set each corner's transition index scale, named in the generated corner file
FACTOR_CELLS := $(shell $(PYTHON) -c "import tomllib; print(','.join(tomllib.load(open('belowrail/char/corners.toml', 'rb'))['factor_cells']))")
# the flip-flops beyond the CI sample whose storage presets tests/test_cell_presets.py holds in ngspice
PRESET_CELLS := sg13g2_dfrbpq_2,sg13g2_sdfbbp_1
NETLISTS = $(foreach cell,$(sort $(subst $(comma), ,$(CELLS) $(FACTOR_CELLS) $(PRESET_CELLS))),build/extracted/$(cell).spice)
RELEASE_NETLISTS = $(foreach cell,$(sort $(subst $(comma), ,$(RELEASE_CELLS) $(FACTOR_CELLS))),build/extracted/$(cell).spice)

.PHONY: all ci-sample extract lib reduce-check test signoff publish clean install release signoff-release \
	check-constraints check-constraints-release

all: ci-sample

# the package and its Python dependencies, once per checkout
build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	mkdir -p build && touch $@

install: build/.installed

ci-sample: lib reduce-check check-constraints

# every test net: moments against AWE, then the exact realisation against the full net in ngspice,
# driven through 1 kohm and by its own driver cell at each CI corner, loaded by the committed release
# libraries' pin capacitances (lib/<corner>/, which hold the buffers), and OpenSTA's tree SPEF
# against its full SPEF
REDUCE_NETS = star h_tree chain star_unequal mesh one_resistor pin_on_driver stub ladder2 fanout4 three_nets
REDUCE_CHECK = --awe --check both --libraries lib --corners $(CORNERS)

build/extracted/%.spice:
	signoff extract signoff/ci.toml $*

extract: $(NETLISTS)

# the CI sample: a library file of its own per corner, compared with lib/ci/ by signoff's [[rebuilt]]
lib: install extract
	$(PYTHON) -m belowrail char --cells $(CELLS) --corners $(CORNERS) --jobs $(JOBS) \
		--out build/lib/ci --report build/reports

reduce-check: install extract
	for net in $(REDUCE_NETS); do \
		$(PYTHON) -m belowrail reduce tests/cases/net_$$net.spef $(REDUCE_CHECK) || exit 1; done
	for lines in coupled_lines_10 coupled_lines_rc_10; do \
		$(PYTHON) -m belowrail reduce tests/cases/net_$$lines.spef --couple line_a,line_b $(REDUCE_CHECK) \
			|| exit 1; done

# the independent check of the committed timing checks in CI: at three points a table, one pair of
# runs with the interpolated value moved 10 ps either way (design review T4)
check-constraints: install extract
	$(PYTHON) -m belowrail char --check-constraints --cells sg13g2_dfrbp_1 --corners $(CHECK_CORNERS) \
		--libraries lib --jobs $(JOBS) --report build/reports

# the release check: the same pairs, then each point's edge to 1 ps; reports/constraint-check-<corner>.md
# are its reports, committed with the libraries they judge
check-constraints-release: install extract
	$(PYTHON) -m belowrail char --check-constraints --edge --cells sg13g2_dfrbp_1 --corners $(CHECK_CORNERS) \
		--libraries lib --jobs $(JOBS) --report reports

test: install extract
	$(PYTHON) -m pytest -q

# A release batch writes its libraries straight into lib/<corner>/ and its reports into reports/, to be
# committed and judged as committed by signoff/release.toml. A corner's library is rebuilt whole, so a
# batch names every cell of its corners. Example: make release RELEASE_CORNERS=tt_0p44V_m40C
release: install $(RELEASE_NETLISTS)
	$(PYTHON) -m belowrail char --cells $(RELEASE_CELLS) --corners $(RELEASE_CORNERS) --jobs $(JOBS) \
		--out lib --build build/release --report reports --release $(CHECKS)

signoff:
	signoff run signoff/ci.toml

signoff-release:
	signoff run signoff/release.toml
	signoff run signoff/release-ci.toml

# copy the freshly built CI sample and its reports over the committed ones (lib/ci/, reports/ci/)
publish:
	for corner in $(subst $(comma), ,$(CORNERS)); do \
		mkdir -p lib/ci/$$corner && cp build/lib/ci/$$corner/*.lib lib/ci/$$corner/ && \
		mkdir -p reports/ci && cp build/reports/char-$$corner.md reports/ci/; done

clean:
	rm -rf build
