* references, code pins and sense ratio shared by the channel-level decks
* expects .param itot_a itot_b imod_a imod_b (codes before and after tcode) and tcode

* references: 50 uA into the IREF pin, 1.000 V on VREF
iiref 0 IREF dc 50u
vvref vref_source 0 1.0
rvref vref_source VREF 1k

* static code pins, switched at tcode where a deck steps them
.param tedge=1n
.func bit(code, index) {floor(code/2**index) - 2*floor(code/2**(index+1))}
vitot0 itot0_source 0 pwl(0 {vdd*bit(itot_a,0)} {tcode} {vdd*bit(itot_a,0)} {tcode+tedge} {vdd*bit(itot_b,0)})
vitot1 itot1_source 0 pwl(0 {vdd*bit(itot_a,1)} {tcode} {vdd*bit(itot_a,1)} {tcode+tedge} {vdd*bit(itot_b,1)})
vitot2 itot2_source 0 pwl(0 {vdd*bit(itot_a,2)} {tcode} {vdd*bit(itot_a,2)} {tcode+tedge} {vdd*bit(itot_b,2)})
vitot3 itot3_source 0 pwl(0 {vdd*bit(itot_a,3)} {tcode} {vdd*bit(itot_a,3)} {tcode+tedge} {vdd*bit(itot_b,3)})
vitot4 itot4_source 0 pwl(0 {vdd*bit(itot_a,4)} {tcode} {vdd*bit(itot_a,4)} {tcode+tedge} {vdd*bit(itot_b,4)})
vimod0 imod0_source 0 pwl(0 {vdd*bit(imod_a,0)} {tcode} {vdd*bit(imod_a,0)} {tcode+tedge} {vdd*bit(imod_b,0)})
vimod1 imod1_source 0 pwl(0 {vdd*bit(imod_a,1)} {tcode} {vdd*bit(imod_a,1)} {tcode+tedge} {vdd*bit(imod_b,1)})
vimod2 imod2_source 0 pwl(0 {vdd*bit(imod_a,2)} {tcode} {vdd*bit(imod_a,2)} {tcode+tedge} {vdd*bit(imod_b,2)})
vimod3 imod3_source 0 pwl(0 {vdd*bit(imod_a,3)} {tcode} {vdd*bit(imod_a,3)} {tcode+tedge} {vdd*bit(imod_b,3)})
vimod4 imod4_source 0 pwl(0 {vdd*bit(imod_a,4)} {tcode} {vdd*bit(imod_a,4)} {tcode+tedge} {vdd*bit(imod_b,4)})
ritot0 itot0_source ITOT0 1k
ritot1 itot1_source ITOT1 1k
ritot2 itot2_source ITOT2 1k
ritot3 itot3_source ITOT3 1k
ritot4 itot4_source ITOT4 1k
rimod0 imod0_source IMOD0 1k
rimod1 imod1_source IMOD1 1k
rimod2 imod2_source IMOD2 1k
rimod3 imod3_source IMOD3 1k
rimod4 imod4_source IMOD4 1k

* ratio of salto_feedback's sense divider, whose tap is the sense filter (fb)
.param ksense={11/13}
