# each block's shortest bench at the crossings of the specification's ranges, outside CI; the
# figures go in doc/notes/benches-crossings.md. Run with: make -f Makefile -f benches/crossings.mk crossings
CROSSINGS := benches/crossings/crossings.toml
CROSSING_CORNERS := tt ss_cold ss_hot ff_cold fast_hot_low fast_rchigh slow_rclow tt_1v71_3v6 \
	$(foreach process,tt ss ff,$(foreach temp,cold hot,$(foreach supplies,1v71_3v0 1v71_3v6 1v89_3v0 1v89_3v6, \
	$(process)_$(temp)_$(supplies))))
CROSSING_CORNERS := $(filter-out ss_cold_1v71_3v0 ss_hot_1v71_3v0 ff_cold_1v89_3v6 ff_hot_1v71_3v0,$(CROSSING_CORNERS))
CROSSING_BENCHES := pump_block la_block driver_block core_block vtoi ctrl_block
CROSSING_JOBS ?= 2

comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: crossings

# a missed row still leaves its runs for the table, so every bench goes ahead and the target
# fails at the end
crossings: netlists ctrl
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(CROSSINGS) $$bench --corner $(subst $(space),$(comma),$(CROSSING_CORNERS)) -j $(CROSSING_JOBS) \
	    --out build/crossings/$$bench || status=1; \
	done; exit $$status
