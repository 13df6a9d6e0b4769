# recorded review runs, outside CI; the figures go in doc/notes/benches-review-runs.md and
# doc/notes/benches-later-window.md. Run with: make -f Makefile -f benches/review.mk review
REVIEW := benches/review/review.toml

.PHONY: review review-sequence review-faults review-later

review: review-sequence review-faults review-later

review-sequence: all
	signoff sim $(REVIEW) sequence --corner tt -j 2 --out build/review/sequence

review-faults: all
	signoff sim $(REVIEW) clock_stop --corner ff_cold,ss_cold --at vf=1.6,2.8 -j 2 --out build/review/clock_stop
	signoff sim $(REVIEW) open_vcsel --corner ff_cold,ss_cold --at vf=2.8 -j 2 --out build/review/open_vcsel

# the same decks with the lead 2 us longer
build/review/%_later.sp: benches/%.sp
	@mkdir -p $(@D)
	sed 's/^\.param later=0$$/.param later=2u/' $< > $@
	grep -q '^.param later=2u$$' $@

review-later: all build/review/loop_later.sp build/review/channel_later.sp
	signoff sim $(REVIEW) loop_later --corner ss_cold,ff_cold --at vf=1.6,2.2,2.8 -j 2 --out build/review/loop_later
	signoff sim $(REVIEW) channel_later --corner ss_cold,ff_cold --at vf=2.8 --at bitrate=1e9,1.25e9 -j 2 --out build/review/channel_later
