.PHONY: plots

# datasheet plots from a sign-off run, e.g. make plots RUN=build/signoff/quanta_sentry
RUN ?= build/signoff/quanta_sentry

plots:
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 tools/datasheet_plots.py $(RUN) doc
	$(PYTHON_EXE) layout/layout_png.py build/gds/cdac.gds doc/cdac_layout.png 900 370
	$(PYTHON_EXE) layout/layout_png.py build/gds/delay_cell.gds doc/delay_cell_layout.png 600 630
	$(PYTHON_EXE) layout/layout_png.py build/gds/bit_clock.gds doc/bit_clock_layout.png 450 500
