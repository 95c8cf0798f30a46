PYTHON_EXE ?= python3
LAYOUTS := $(filter-out drawing %_png,$(basename $(notdir $(wildcard layout/*.py))))

.PHONY: gds

# the drawn blocks; signoff extracts each for every bench that uses it
all: gds

gds: $(LAYOUTS:%=build/gds/%.gds)

# the kit's PCell library keeps files in TMPDIR that collide between parallel scripts
build/gds/%.gds: layout/%.py layout/drawing.py
	mkdir -p build/gds build/tmp/layout_$*
	TMPDIR=$(CURDIR)/build/tmp/layout_$* $(PYTHON_EXE) $< $@
