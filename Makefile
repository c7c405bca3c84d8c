# zephrc build and sign-off

CARGO ?= cargo
ZEPHRC := target/release/zephrc
JOBS ?= $(shell nproc)
# build variant of variants.toml: ci (the CI sample) or full (every cell at every corner)
VARIANT ?= ci
# corners whose kit tables signoff compares with, and whose error histograms are drawn
KIT_CORNERS := tt_25c ss_100c ff_0c
# temperatures between the TT corners at which INVx3 is characterised directly, to measure interpolation
BETWEEN := 37.5 87.5 137.5

.PHONY: release models test signoff histograms temperature check library clean

release:
	$(CARGO) build --release

# characterise the variant's cells at each of its corners and write their libraries
models: release
	$(ZEPHRC) characterise --variant $(VARIANT) -j $(JOBS)
	$(ZEPHRC) liberty --variant $(VARIANT) -j $(JOBS)

test: release
	$(CARGO) test --release

# INVx3 interpolated in temperature between the TT corners against INVx3 characterised directly,
# held to a quarter of the [stages] bound
temperature: models
	for t in $(BETWEEN); do $(ZEPHRC) characterise --corner tt_25c --temperature $$t --cells INVx3 -j $(JOBS) || exit 1; done
	$(ZEPHRC) verify temperature --cells INVx3 --at $(shell echo $(BETWEEN) | tr ' ' ',') --limit 0.25 --report build/temperature_interpolation.md

signoff: models
	signoff run signoff/zephrc.toml -D variant=$(VARIANT)

# draw the error against the kit's tables from the last sign-off run of the variant
histograms:
	@status=0; for corner in $(KIT_CORNERS); do \
	    $(ZEPHRC) kit-error --signoff build/signoff/zephrc-$(VARIANT) --corner $$corner \
	        --pictures build/histograms/$(VARIANT) --report build/kit_error_$(VARIANT)_$$corner.md > /dev/null || status=1; \
	done; exit $$status

# run the tests, rebuild the models, measure the interpolation in temperature, sign off, draw the
# histograms, then print what is still open
check: test models temperature
	@status=0; signoff run signoff/zephrc.toml -D variant=$(VARIANT) || status=$$?; \
	$(MAKE) --no-print-directory histograms VARIANT=$(VARIANT) || status=1; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# the full library: every cell at every corner, signed off, with its report in reports/
library:
	$(MAKE) --no-print-directory models VARIANT=full
	@status=0; signoff run signoff/zephrc.toml -D variant=full || status=$$?; \
	$(MAKE) --no-print-directory histograms VARIANT=full || status=1; \
	$(ZEPHRC) library-report --signoff build/signoff/zephrc-full --report reports/library_full.md \
	    --built-by "\`make library\` with $(JOBS) workers" || status=1; \
	exit $$status

clean:
	rm -rf build
