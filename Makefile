# zephrc build and sign-off

CARGO ?= cargo
ZEPHRC := target/release/zephrc
JOBS ?= $(shell nproc)

.PHONY: release models test signoff histograms check clean

release:
	$(CARGO) build --release

# characterise the CI sample and write its libraries
models: release
	$(ZEPHRC) characterise -j $(JOBS)
	$(ZEPHRC) liberty -j $(JOBS)

test: release
	$(CARGO) test --release

signoff: models
	signoff run signoff/zephrc.toml

# draw the error against the kit's tables from the last sign-off run
histograms:
	$(ZEPHRC) kit-error --report build/kit_error_tt_25c.md > /dev/null

# run the tests, rebuild the models, sign off, draw the histograms, then print what is still open
check: test models
	@status=0; signoff run signoff/zephrc.toml || status=$$?; \
	$(ZEPHRC) kit-error --report build/kit_error_tt_25c.md > /dev/null || status=1; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
