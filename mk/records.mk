# Datasheet records outside CI: noise, re-trim temperature, plots

RECORDS := build/records
RECORDS_CORNERS := typ,slow_cold,fast_hot
RETRIM_TEMPS := -40,-10,0,10,27,45,60,85
RETRIM_SAMPLE_TEMPS := -40,-10,10,27,45,60,85
RECORDS_JOBS ?= 2
MC_TRIM := build/mc/typ/trim/spec/trim

.PHONY: records records-noise records-retrim records-retrim-samples records-rf records-rx plots

records: records-noise records-retrim records-rf records-rx

# Clocked-path noise and the noise-limited sensitivity, estimates from .noise
records-noise: all
	$(SIGNOFF) sim $(CONFIG) noise --corner $(RECORDS_CORNERS) -j $(RECORDS_JOBS) --out $(RECORDS)/noise

# Find the code at 27 C, then hold it from -40 to 85 C
records-retrim: all
	$(SIGNOFF) sim $(CONFIG) trim --corner typ --samples 0 --out $(RECORDS)/trim_typ
	code=$$(tclsh scripts/retrim.tcl code $(RECORDS)/trim_typ/spec/trim/typ) || exit 1; \
	echo "records: code $$code found at 27 C"; \
	$(SIGNOFF) sim $(CONFIG) retrim --corner typ -j $(RECORDS_JOBS) --at code=$$code --at temp=$(RETRIM_TEMPS) \
		--out $(RECORDS)/retrim_typ
	tclsh scripts/retrim.tcl summary $(RECORDS)/retrim_typ 'typ_*'

# Hold mismatch samples 1 to 3 at their own codes, found at 27 C by the trim runs of make mc
records-retrim-samples: all
	@test -d $(MC_TRIM)/typ_sample_3 || { echo "records: no trim samples in $(MC_TRIM), run make mc first"; exit 1; }
	codes="--at code=$$(tclsh scripts/retrim.tcl code $(MC_TRIM)/typ)" || exit 1; \
	for sample in 1 2 3; do \
		code=$$(tclsh scripts/retrim.tcl code $(MC_TRIM)/typ_sample_$$sample) || exit 1; \
		codes="$$codes --at code_$$sample=$$code"; \
	done; \
	echo "records: $$codes"; \
	$(SIGNOFF) sim $(CONFIG) retrim --corner typ -j $(RECORDS_JOBS) --samples 3 $$codes --at temp=$(RETRIM_SAMPLE_TEMPS) \
		--out $(RECORDS)/retrim_samples
	@for sample in 1 2 3; do \
		tclsh scripts/retrim.tcl summary $(RECORDS)/retrim_samples "typ_*_sample_$$sample" || exit 1; \
	done

# RF gain and S11 from 1.5 to 3.5 GHz
records-rf: all
	$(SIGNOFF) sim $(CONFIG) rf_sweep --corner $(RECORDS_CORNERS) --out $(RECORDS)/rf_sweep

# Received pattern with its waveforms, for the plot
records-rx: all
	$(SIGNOFF) sim $(CONFIG) rx_plot --corner typ --at pin_dbm=-40 --at step_mv=0 --out $(RECORDS)/rx_plot_typ

# Datasheet plots from the record runs and make mc (gnuplot, outside CI)
plots:
	tclsh scripts/plots.tcl doc $(RECORDS)/plots
