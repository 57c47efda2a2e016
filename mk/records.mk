# Datasheet records outside CI: noise, re-trim temperature, plots

RECORDS := build/records
RECORDS_CORNERS := typ,slow_cold,fast_hot
RETRIM_TEMPS := -40,-10,0,10,27,45,60,85
RETRIM_SAMPLE_TEMPS := -40,-10,10,27,45,60,85
RECORDS_JOBS ?= 2
RECOVER_CORNERS := typ,fast_hot
RECOVER_THR := 3
MC_TRIM := build/mc/typ/trim/spec/trim

.PHONY: records records-noise records-retrim records-retrim-samples records-rf records-rx records-recover records-rx-strong records-wake plots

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

# Strong burst and the 0 after it at the corners that CI leaves out, each at the
# code its own trim finds plus thr
records-recover: all
	$(SIGNOFF) sim $(CONFIG) trim --corner $(RECOVER_CORNERS) --samples 0 -j $(RECORDS_JOBS) \
		--out $(RECORDS)/recover_trim
	for corner in $$(echo $(RECOVER_CORNERS) | tr , ' '); do \
		found=$$(tclsh scripts/retrim.tcl code $(RECORDS)/recover_trim/spec/trim/$$corner) || exit 1; \
		code=$$((found + $(RECOVER_THR))); \
		echo "records: code $$code at $$corner, $$found found plus thr $(RECOVER_THR)"; \
		$(SIGNOFF) sim $(CONFIG) recover --corner $$corner --at pin_dbm=-10 --at code=$$code \
			--out $(RECORDS)/recover_$$corner || exit 1; \
	done

# Whole receive bench at the strong input, about 26 CPU-minutes a corner
records-rx-strong: all
	$(SIGNOFF) sim $(CONFIG) rx --corner $(RECORDS_CORNERS) -j 3 --at pin_dbm=-10 --at step_mv=0 \
		--out $(RECORDS)/rx_strong

# Offset path settle after en, comparator clock gated: the three corners with 20 mismatch
# samples each, and the offset path's crossings
records-wake: all $(CROSS_CONFIG)
	$(SIGNOFF) sim $(CONFIG) wake --corner $(RECORDS_CORNERS) -j $(RECORDS_JOBS) --out $(RECORDS)/wake
	$(SIGNOFF) sim $(CONFIG) wake --corner $(RECORDS_CORNERS) --samples 20 -j $(RECORDS_JOBS) --out $(RECORDS)/wake_samples
	$(SIGNOFF) sim $(CROSS_CONFIG) wake --corner $(CROSS_OFFSET) -j $(RECORDS_JOBS) --out $(RECORDS)/wake_crossings

# Datasheet plots from the record runs and make mc (gnuplot, outside CI)
plots:
	tclsh scripts/plots.tcl doc $(RECORDS)/plots
