# each block's shortest bench at the crossings of the specification's ranges, outside CI; the
# figures go in doc/notes/benches-crossings.md. Run with: make -f Makefile -f benches/crossings.mk crossings
CROSSINGS := benches/crossings/crossings.toml
CROSSING_CORNERS := tt ss_cold fast_hot_low fast_rchigh slow_rclow ss_hot ff_cold
CROSSING_BENCHES := la_block driver_block core_block vtoi ctrl_block

.PHONY: crossings

# a missed row still leaves its runs for the table, so every run goes ahead and the target
# fails at the end
crossings: netlists ctrl
	@status=0; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  signoff sim $(CROSSINGS) $$bench --corner $$corner -j 2 --out build/crossings/$${bench}_$$corner || status=1; \
	done; done; exit $$status
