PYTHON_EXE ?= python3

.PHONY: gds

# the drawn array; signoff extracts it for every bench that uses cdac
all: gds

gds: build/gds/cdac.gds

build/gds/cdac.gds: layout/cdac.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/cdac.py $@
