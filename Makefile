# zephrc build and sign-off

CARGO ?= cargo
ZEPHRC := target/release/zephrc
JOBS ?= $(shell nproc)
# build variant of variants.toml: ci (the CI sample) or full (every cell at every corner)
VARIANT ?= ci
# corners whose kit tables signoff compares with, and whose error histograms are drawn
KIT_CORNERS := tt_25c ss_100c ff_0c

.PHONY: release models test signoff histograms check library clean

release:
	$(CARGO) build --release

# characterise the variant's cells at each of its corners and write their libraries
models: release
	$(ZEPHRC) characterise --variant $(VARIANT) -j $(JOBS)
	$(ZEPHRC) liberty --variant $(VARIANT) -j $(JOBS)

test: release
	$(CARGO) test --release

signoff: models
	signoff run signoff/zephrc.toml -D variant=$(VARIANT)

# draw the error against the kit's tables from the last sign-off run of the variant
histograms:
	@status=0; for corner in $(KIT_CORNERS); do \
	    $(ZEPHRC) kit-error --signoff build/signoff/zephrc-$(VARIANT) --corner $$corner \
	        --pictures build/histograms/$(VARIANT) --report build/kit_error_$(VARIANT)_$$corner.md > /dev/null || status=1; \
	done; exit $$status

# run the tests, rebuild the models, sign off, draw the histograms, then print what is still open
check: test models
	@status=0; signoff run signoff/zephrc.toml -D variant=$(VARIANT) || status=$$?; \
	$(MAKE) --no-print-directory histograms VARIANT=$(VARIANT) || status=1; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# the full library: every cell at every corner, signed off, with its report in reports/
library:
	$(MAKE) --no-print-directory models VARIANT=full
	@status=0; signoff run signoff/zephrc.toml -D variant=full || status=$$?; \
	$(MAKE) --no-print-directory histograms VARIANT=full || status=1; \
	$(ZEPHRC) library-report --signoff build/signoff/zephrc-full --report reports/library_full.md || status=1; \
	exit $$status

clean:
	rm -rf build
