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

# wall time of each phase, appended as it ends; zephrc characterise adds one line per corner
PHASES := build/phases.log

# run a command as a named phase and print its wall time when it ends
define timed
	@mkdir -p build; started=$$(date +%s); status=0; ( $(2) ) || status=$$?; \
	echo "phase $(1): $$(( $$(date +%s) - started )) s$$( [ $$status -eq 0 ] || echo ", failed with exit $$status" )" | tee -a $(PHASES); \
	exit $$status
endef

.PHONY: release models models-stale stage test signoff histograms temperature check phases-start phases-end library line-study bench clean

# the shipped default stage case of the main job
CASE ?= tests/cases/stages/reversal_falling.toml

release:
	$(call timed,release build,$(CARGO) build --release)

# characterise the variant's cells at each of its corners, write their libraries and build the
# noise models of its noise sample, once the release build is current, only when the models are
# missing or older than what they are made from
MODELS_BUILT = build/models/$(VARIANT).built
LIBRARIES_BUILT = build/lib/$(VARIANT).built
NOISE_BUILT = build/models/$(VARIANT).noise.built

models: release
	@$(MAKE) --no-print-directory $(LIBRARIES_BUILT) $(NOISE_BUILT)

$(MODELS_BUILT): $(ZEPHRC) $(wildcard templates/*) variants.toml signoff/zephrc.limits.toml
	@rm -f $@
	$(call timed,characterise,$(ZEPHRC) characterise --variant $(VARIANT) -j $(JOBS))
	@touch $@

# write the libraries again when one is newer than their last build, because `zephrc liberty`
# with a cell selection rewrites a corner's library with fewer cells
$(LIBRARIES_BUILT): $(MODELS_BUILT) $(wildcard build/lib/*/zephrc_*.lib)
	@rm -f $@
	$(call timed,liberty,$(ZEPHRC) liberty --variant $(VARIANT) -j $(JOBS))
	@touch $@

# characterise the immunity curves of the variant's noise sample, which reads the kit netlists
# and not the cell models
$(NOISE_BUILT): $(ZEPHRC) $(wildcard templates/*) variants.toml signoff/zephrc.limits.toml
	@rm -f $@
	$(call timed,noise characterisation,$(ZEPHRC) noise --variant $(VARIANT) -j $(JOBS))
	@mkdir -p $(@D) && touch $@

# forget the last build of the models, so that the next `models` characterises afresh
models-stale:
	@rm -f $(MODELS_BUILT) $(LIBRARIES_BUILT) $(NOISE_BUILT)

# the main job: the variant's models, then one stage case solved on them
stage: models
	$(call timed,stage,$(ZEPHRC) run $(CASE))

test: release
	$(call timed,tests,$(CARGO) test --release)

# INVx3 interpolated in temperature between the TT corners against INVx3 characterised directly,
# held to a quarter of the [stages] bound
temperature: models
	$(call timed,temperature,for t in $(BETWEEN); do $(ZEPHRC) characterise --corner tt_25c --temperature $$t --cells INVx3 -j $(JOBS) || exit 1; done && \
	    $(ZEPHRC) verify temperature --cells INVx3 --at $(shell echo $(BETWEEN) | tr ' ' ',') --limit 0.25 --report build/temperature_interpolation.md)

signoff: models signoff-run

# draw the error against the kit's tables from the last sign-off run of the variant
histograms:
	$(call timed,histograms,status=0; for corner in $(KIT_CORNERS); do \
	    $(ZEPHRC) kit-error --signoff build/signoff/zephrc-$(VARIANT) --corner $$corner \
	        --pictures build/histograms/$(VARIANT) --report build/kit_error_$(VARIANT)_$$corner.md > /dev/null || status=1; \
	done; exit $$status)

phases-start:
	@mkdir -p build && rm -f $(PHASES) && date +%s > build/phases.started

# print every phase time since phases-start and the total
phases-end:
	@echo; echo "Phase times (wall clock):"; cat $(PHASES); \
	echo "phase total: $$(( $$(date +%s) - $$(cat build/phases.started) )) s"

# run the tests, build the models afresh, measure the interpolation in temperature, sign off, draw the
# histograms, then print what is still open and the time of each phase
check: phases-start test models-stale models temperature
	@status=0; \
	$(MAKE) --no-print-directory signoff-run VARIANT=$(VARIANT) || status=$$?; \
	$(MAKE) --no-print-directory histograms VARIANT=$(VARIANT) || status=1; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	$(MAKE) --no-print-directory phases-end; \
	exit $$status

# the sign-off alone, on what is built
.PHONY: signoff-run
signoff-run:
	$(call timed,signoff,signoff run signoff/zephrc.toml -D variant=$(VARIANT))

# the full library: every cell at every corner, signed off, with its report in reports/
library: phases-start
	$(MAKE) --no-print-directory models-stale models VARIANT=full
	@status=0; $(MAKE) --no-print-directory signoff-run VARIANT=full || status=$$?; \
	$(MAKE) --no-print-directory histograms VARIANT=full || status=1; \
	$(ZEPHRC) library-report --signoff build/signoff/zephrc-full --report reports/library_full.md \
	    --built-by "\`make library\` with $(JOBS) workers" || status=1; \
	$(MAKE) --no-print-directory phases-end; \
	exit $$status

# the thermal study of repeated lines, outside CI: 1 to 10 mm of M4 with INVx3_R at four profiles,
# solved and run in ngspice, its report in reports/line_study.md; with its 4 workers it took 6,049 s on commit c51387e
line-study: models
	$(call timed,line study,signoff sim signoff/line_study.toml line_study --corner tt_25c)

# the solver's speed on one core: a 10 mm repeated line of M4, then RC ladders of 200 to 2000 sections
BENCH_CORES ?= 0
bench: models
	$(call timed,line bench,taskset -c $(BENCH_CORES) $(ZEPHRC) run tests/cases/line_study/m4_10mm_uniform_25c.toml > /dev/null)
	$(call timed,ladder bench,taskset -c $(BENCH_CORES) $(CARGO) bench --bench ladder)

clean:
	rm -rf build
