# Real-number model: parameters from the block benches, and its checks

MODEL_CORNERS := typ,slow_cold,fast_hot
MODEL_WORK := build/model
MODEL_RECORDS := build/records/model

.PHONY: model-check model-records

# The model against the transistor chain at -40 dBm at typical, where the
# specification holds it, and at the other two corners for the record. A
# corner that gives no figure fails.
model-check: all
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNERS) -j 3 --out $(MODEL_WORK) \
		> $(MODEL_WORK).log 2>&1; status=$$?; cat $(MODEL_WORK).log; exit $$status
	@for corner in $$(echo $(MODEL_CORNERS) | tr , ' '); do \
		figure=$$(grep -o "^model $$corner: .*" $(MODEL_WORK).log | grep -o 'error_pct=[^,]*' | cut -d= -f2); \
		test -n "$$figure" || { echo "model-check: no error_pct at $$corner" >&2; exit 1; }; \
		echo "model-check: $$corner: model.error_pct = $$figure %"; \
	done

# Records outside CI: the detector transfer from -70 to -10 dBm and the lowest
# level received with zero errors at each thr word, from the model, and two
# transfer levels against the transistor chain, at every corner
model-records: all
	@mkdir -p build/records
	$(SIGNOFF) sim $(CONFIG) model_records --corner $(MODEL_CORNERS) -j 3 --out $(MODEL_RECORDS) \
		> $(MODEL_RECORDS).log 2>&1; status=$$?; cat $(MODEL_RECORDS).log; exit $$status
	@for corner in $$(echo $(MODEL_CORNERS) | tr , ' '); do \
		for table in transfer sensitivity transfer_check; do \
			cp $(MODEL_RECORDS)/spec/model_records/$$corner/$$table.txt \
				$(MODEL_RECORDS)/$${table}_$$corner.txt || exit 1; \
		done; \
	done
	tclsh scripts/model.tcl summary $(MODEL_RECORDS)
