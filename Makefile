# gunjit: benches, measurement tests and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typ

.PHONY: test unit signoff transfer lsb wake power leak linearity latch clean

test: unit signoff

unit:
	$(PYTHON) -m pytest -q

# Every configuration, whole. SIGNOFF OPEN (exit 0) means every failure is listed in
# signoff/pending; FAIL and ERROR stop the build.
signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit $$?; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# The macro's main job at one corner: stepped offsets in, codes out.
transfer:
	signoff sim signoff/gunjit.toml decode --corner $(CORNER)
	@cat build/signoff/gunjit.sim.decode/spec/decode/$(CORNER)/transfer.csv

lsb wake power leak linearity latch:
	signoff sim signoff/gunjit.toml $@ --corner $(CORNER)

clean:
	rm -rf build
