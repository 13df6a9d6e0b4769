# Layout: the compact pump

## Floorplan

salto_pump is drawn as one row of devices, a band of metal4 lanes over it and the MIM arrays over
the band. The two halves are mirror images about a vertical axis. From the axis outwards, each
half of the row holds its level shifter and cross-coupled inverters, its bottom-plate driver
chain (da0 to da3) and its transfer and charging switches (mtn, mtp and their well selectors).
The clock inverters, the lost-clock detector, the run logic, the hold latch, mser and rser stand
on the axis between the halves. The floor (mfl, mfle and their bias) and the hold switch with
its well selector stand at the left end, the ceiling comparator and mceil at the right end; the
tall resistors (rfl, rcs1 to rcs3, rcb) are the outermost items, clear of the arrays.

Over the band, each half carries nine rows of 30 × 30 µm units. From the axis outwards: the VC
capacitor (22 units), an inner part of the load capacitor, the VDDP decoupling (9 units), the
flying capacitor (66 units) centred over its switches and last driver stage, and the rest of the
load capacitor (124 units a half in all). A group whose count is no multiple of nine ends in a
short column whose plates are joined to the group beside it. Each array's bottom plates are
joined into one metal3 sheet, and its columns' top plates by a metal4 bar under the array. Both
drop to their lanes on metal3, up to three of each net a column, wherever the device risers below
leave room; the script searches each column for such places.

The ports leave the axis at the bottom edge on metal5, where salto_feedback is placed in
salto_core. The four rails come twice, in mirror order, so both halves are fed alike:

| Strap, left to right | Width (µm) | Label |
|---|---|---|
| VSS, VDDP, VDDOD, VC | 8 each | port, on metal5 |
| VDD, CLKP, EN, IFLR, VREF, VG | 1.6 each | port, on metal5 |
| VC, VDDOD, VDDP, VSS | 8 each | port, on metal5 |

VG stands between VREF and the second VC strap, away from CLKP. Every other net keeps its name as a
metal4 label at the left end of its lane, so the benches' probes (T1, T2, B1, B2, dta, dtb, run,
runb, hla, hold, ina, inb, lsa, lsb, w1, w2, wh) reach the extracted cell.

## Rails and plates

| Net | Lane | Riser from a large device |
|---|---|---|
| VDDP, VSS, VDDOD, VC | 14 µm metal4 with a 12.4 µm metal5 strap over it, via4 every 20 µm | 2.9 µm (VDDP, VDDOD), 2.0 µm (VSS, VC) |
| B1, B2 | 8 µm metal4 with 6.4 µm metal5, one height for both halves | 2.0 µm |
| T1, T2 | 8 µm metal4 with 6.4 µm metal5, one height each (both reach the other half's gates) | 2.0 µm |

The figures below are worst-case hand figures: sheet resistance 0.047 Ω/sq on metal3 and metal4
and 0.029 Ω/sq on metal5, the lane taken from the port strap to the device's farthest riser, the
device's risers in parallel, via arrays neglected. They were computed from the lane heights and
riser positions that the layout script lays out.

| Net | Path | Half A (Ω) | Half B (Ω) |
|---|---|---|---|
| VDDP | port to mda3p / mdb3p | 0.91 | 0.91 |
| VDDP | port to mda2p / mdb2p | 0.99 | 0.99 |
| VDDP | port to the decoupling | 1.45 | 1.45 |
| VSS | port to mda3n / mdb3n | 1.44 | 1.44 |
| VSS | port to the load and VC capacitors | 1.53 | 1.52 |
| VDDOD | port to mtp1 / mtp2 | 1.44 | 1.44 |
| VDDOD | port to the load capacitor | 1.55 | 1.56 |
| VC | port to mtn1 / mtn2 | 1.67 | 1.67 |
| VC | port to the VC capacitor | 0.62 | 0.62 |
| B1, B2 | last driver stage to the flying capacitor | 1.04 | 1.04 |
| T1, T2 | flying capacitor to mtn1 / mtn2 | 1.70 | 1.78 |
| T1, T2 | flying capacitor to mtp1 / mtp2 | 1.04 | 1.07 |

On the axis, mser reaches VC in 1.21 Ω, and at the right end mceil reaches VC in 1.64 Ω and VSS in
1.70 Ω. Three paths at the left end lie just over the bound: mfle to VDDP 2.09 Ω, mhold to VDDOD
2.09 Ω and mfl to VC 2.19 Ω to its farthest finger (about 1.9 Ω to its middle). The floor carries
current only while it holds VC, and the hold switch only while EN is low. Gate and body risers of
small devices are 0.3 µm wide and carry no supply current.

## Area

The cell is 2017 µm by 427 µm, 0.862 mm² (salto_pump.area_um2 from the LVS run), against 1.32
mm² before. The kit's generator draws the MIM units at a pitch of 33.06 by 31.72 µm, so the 442
units (424 of the schematic and 18 of decoupling) alone take 0.46 mm², and the row and the band
under the arrays take another 0.28 mm². The 0.45 mm² aimed at is therefore out of reach with the
devices beside the arrays; it needs the devices and the lanes under the arrays, which their
metal3 bottom plates forbid in this drawing style.

## Results

On 2026-12-21, `signoff run signoff/core.toml --only drc,lvs` and `--only faults`:

| Check | Result |
|---|---|
| LVS, salto_pump and salto_feedback | match |
| DRC, KLayout deck and Magic | zero errors, 407 s |
| fault pump_half_copied (cf2's bottom plate on B1) | caught by LVS: B1 and B2 become one net |

## Extracted pump in the loop

Loop bench at tt, VF 2.8 V, 2026-12-21, one run each (no mismatch samples), with salto_pump from
the project's capacitance-only extraction of this layout (`layout` and `extracted` keys in a
scratch copy of the channel's configuration) and every other block from its schematic, against
the schematic pump with its decoupling in the same configuration:

| Pump | Modulation (mA) | Headroom min to max (V) | Ripple (mV pp) | Efficiency (%) |
|---|---|---|---|---|
| extracted | 5.809 | 0.934 to 0.997 | 62.7 | 32.8 |
| schematic | 5.790 | 0.952 to 0.995 | 43.1 | 35.6 |
| extracted, previous single-row layout (extracted-pump note) | 5.774 | 0.933 to 0.998 | 65.2 | 31.5 |

The extraction carries 0.05 pF on CLKP, 0.07 and 0.09 pF on ck and ckb, 0.11 pF on each of lsa
and lsb and 0.12 pF on each of da1 and db1. The 5.6 pF from each top plate to its bottom plate
lies between the top-plate metal4 and the joined metal3 sheet, in parallel with the 120 pF
flying capacitor; each bottom plate has about 1 pF to VSS. The added ripple is the level
shifter's sensitivity to wiring that the extracted-pump note describes, about as large as with
the previous layout. The extraction has no resistance, so these runs do not yet show the rails'
drops.

## Failures met

| Symptom | Cause | Fix |
|---|---|---|
| LVS: rn2 and VDDP one net | the first wide lane was packed with its lower edge on the top edge of the narrow lanes, with no spacing | the wide lanes start one lane spacing above the narrow ones |
| B1 and B2 lanes at different heights, so the halves' risers differed | each net took the lowest free height over its own span | B1 and B2 share one height over their joint span; T1 and T2 cannot, since each reaches the other half's gates |
| KLayout m3.3cd and Magic met3.3d (wide metal3 spacing) | 4 µm risers on VDDP and VDDOD are wide metal3, which needs 0.4 µm to its neighbours | risers kept under 3 µm (2.9 µm) |
| Magic reported 6 problems writing the GDS | the via4 areas of the 1.6 µm port lanes were inset by 0.32 µm, below Magic's 1.18 µm via4 tile | via4 areas are inset 0.12 µm, Magic's metal5 surround |
| xschem netlisting returned 10 | the new decoupling capacitor had been placed on RCS1's pins | moved to a free place of the sheet |
