# tristage_rx: the main job, the tests, the tables.
#   make retime   PRBS7 retiming of the whole chain at typical, 100 uApp: errors and eye figures
#   make layout   draw the drawn blocks into build/gds (one script a block: layout/BLOCK.py)
#   make pictures regenerate docs/img/gain_cell.png and inj_pair.png from the drawn core
#   make test     the layout, the sign-off run of every configuration in signoff/, the open list, the own tests
#   make tables   regenerate the npn13G2 fT and gm/IC tables (needs matplotlib)
#   make stim     regenerate the PRBS7 stimulus
#   make datasheet  docs/datasheet.md's table and plots from the last whole run in build/signoff (needs matplotlib)

PYTHON ?= python3
CONFIG := signoff/tristage_rx.toml
# the drawn blocks, each drawn by layout/BLOCK.py (layout/rows.py places and wires)
DRAWN := gain_cell inj_pair

.PHONY: retime layout pictures test signoff pending pytest tables stim datasheet

retime: layout
	signoff sim $(CONFIG) prbs --corner tt --at ipp=100e-6

layout:
	@for b in $(DRAWN); do $(PYTHON) layout/$$b.py || exit 1; done

pictures: layout
	klayout -zz -rd root=. -r layout/render.py

test: layout signoff pending pytest

# every configuration in signoff/ (the locked limits file is included by one, not run alone)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: layout
	@fail=0; for c in $(CONFIGS); do start=$$(date +%s); signoff run $$c || fail=1; \
	echo "signoff run $$c took $$(( $$(date +%s) - start )) s"; done; exit $$fail

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

tables:
	$(PYTHON) tables/npn_tables.py

stim:
	$(PYTHON) benches/rxbench.py stim

datasheet:
	$(PYTHON) docs/datasheet.py build/signoff
