DATASHEET_FOLDER := build/signoff/suislew
DATASHEET_RUN :=

.PHONY: datasheet-record datasheet-plots

# the slew and model figures of a sign-off run, for the plots
datasheet-record:
	@[ -n "$(DATASHEET_RUN)" ] || { echo "datasheet-record: set DATASHEET_RUN to the run's name in doc/runs.md"; exit 1; }
	python3 scripts/datasheet_plots.py record $(DATASHEET_FOLDER) --run $(DATASHEET_RUN) > doc/signoff_figures.txt.new \
	  || { rm -f doc/signoff_figures.txt.new; exit 1; }
	mv doc/signoff_figures.txt.new doc/signoff_figures.txt

# needs matplotlib, which CI does not install
datasheet-plots:
	python3 scripts/datasheet_plots.py plot
