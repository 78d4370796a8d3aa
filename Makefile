# Rudas job control: characterise, write and merge Liberty, run the tests and signoff.

PYTHON ?= .venv/bin/python
RUDAS = $(PYTHON) -m rudas
JOBS ?= $(shell nproc)
CORNER ?= tt
SAMPLE = DFFHQNx2_ASAP7_75t_R
CELLS ?= $(SAMPLE)
TASKS = delay setup hold pulse capacitance recovery removal non_seq

BUILD = build
TABLES = $(BUILD)/tables/$(CORNER)
FRESH = $(BUILD)/lib/fresh/$(CORNER)
LIBRARY = $(BUILD)/lib/$(CORNER)/rudas_$(CORNER).lib
SOURCES = $(wildcard rudas/*.py rudas/decks/*.sp) config/cells.toml config/corners.toml \
          $(wildcard config/grids/*.toml)

.PHONY: all sample test signoff arcs written-arcs grids clean
.SECONDARY:

all: sample

sample: $(LIBRARY) arcs written-arcs

$(TABLES)/parts/%.json: $(SOURCES)
	$(RUDAS) characterise $(word 1,$(subst ., ,$*)) --corner $(CORNER) \
	    --task $(word 2,$(subst ., ,$*)) --jobs $(JOBS) --out $@

$(TABLES)/%.json: $(foreach task,$(TASKS),$(TABLES)/parts/%.$(task).json)
	$(RUDAS) assemble $* --corner $(CORNER) --out $@ $^

$(FRESH)/%.lib: $(TABLES)/%.json
	$(RUDAS) liberty $< --corner $(CORNER) --out $@

$(LIBRARY): $(foreach cell,$(CELLS),$(FRESH)/$(cell).lib)
	$(RUDAS) merge $^ --library rudas_$(CORNER) --out $@

arcs:
	$(RUDAS) arcs $(CELLS) --corner $(CORNER) --report $(BUILD)/reports/arcs_$(CORNER).txt

written-arcs: $(LIBRARY)
	$(RUDAS) arcs --liberty $(LIBRARY) --corner $(CORNER) --report $(BUILD)/reports/written_arcs_$(CORNER).txt

test:
	$(PYTHON) -m pytest -q

signoff: sample
	signoff run signoff/sample.toml

grids:
	$(RUDAS) grids $(SAMPLE) --corner $(CORNER) --jobs $(JOBS) --out config/grids/$(SAMPLE).toml

clean:
	rm -rf $(BUILD)
