# Layout: the compact pump

## Floorplan

salto_pump is drawn as one row of devices, a band of metal4 lanes over it and the MIM arrays over
the band. The two halves are mirror images about a vertical axis. From the axis outwards, each
half of the row holds its level shifter and cross-coupled inverters, its bottom-plate driver
chain (da0 to da3) and its transfer and charging switches (mtn, mtp and their well selectors).
The clock inverters, the lost-clock detector, the run logic, the hold latch, mser and rser stand
on the axis between the halves. The floor (mfl, its replica mfls, the threshold source mfst, rflg and their bias) and the hold
switch with its well selector stand at the left end, the ceiling comparator and mceil at the right end; the
tall resistors (rfl, rflg, rcs1 to rcs3, rcb) are the outermost items, clear of the arrays.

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
| VDD, CLKP, EN, IFLR, FLI, VREF, VG | 1.6 each | port, on metal5 |
| VC, VDDOD, VDDP, VSS | 8 each | port, on metal5 |

VG stands between VREF and the second VC strap, away from CLKP. Every other net keeps its name as a
metal4 label at the left end of its lane, so the benches' probes (T1, T2, B1, B2, dta, dtb, run,
runb, hla, hold, ina, inb, lsa, lsb, w1, w2, wh) reach the extracted cell.

## Rails and plates

| Net | Lane | Riser from a large device |
|---|---|---|
| VDDP, VSS, VDDOD, VC | 14 µm metal4 with a 12.4 µm metal5 strap over it, via4 every 20 µm | 2.7 µm (VDDP, VDDOD), 2.0 µm (VSS, VC) |
| B1, B2 | 8 µm metal4 with 6.4 µm metal5, one height for both halves | 2.0 µm |
| T1, T2 | 8 µm metal4 with 6.4 µm metal5, one height each (both reach the other half's gates) | 2.0 µm |

The devices that carry the pump's charge (mtn, mtp, the last two driver stages, mser, mhold,
mfle and mceil) are drawn by `power_mos`: source and drain on 2 µm metal2 straps, and a wide
riser every eighth stripe, the drain's midway between the source's. Each net then rises over
nearly half of the device's width, against one riser every sixteenth stripe before, and the
ten-finger second driver stages get two source risers of 2 µm instead of one of 0.3 µm.

The two VC straps are joined above the narrow lanes by one 42 µm metal5 plate up to the top of
the band, with via4 onto the VC lane; the middle ports end in the narrow lanes below it.

### Extracted figures

Project's extraction with rail resistance, pump alone (ohm from the port, or between devices for
T and B), 2026-12-21, against the previous layout's figures from the same extraction:

| Net | Path | Previous | Now |
|---|---|---|---|
| VSS | port to mda2n / mdb2n | 25 | 3.22 |
| VSS | port to mda3n / mdb3n | 1.21 | 1.06 |
| VDDP | port to mda3p / mdb3p | 0.92 | 0.91 |
| VDDP | port to mda2p / mdb2p | 2.78 | 2.62 |
| VDDP | port to mhold | 3.36 | 3.21 |
| VDDOD | port to mtp1 / mtp2 | 1.27 | 1.23 |
| VDDOD | port to mhold | 2.75 | 2.72 |
| VC | port to mtn1 / mtn2 | 2.08 | 1.79 |
| VC | port to mser | 3.57 | 2.93 |
| VC | port to mfl | 2.5 | 2.46 |
| T1, T2 | mtn to the flying capacitor | 1.06 to 1.79 | 1.31, 1.33 |
| T1, T2 | flying capacitor to mtp | 1.06 to 1.79 | 0.98, 0.99 |
| T1, T2 | mtn to mtp | 2.5 | 1.67, 1.72 |
| B1, B2 | flying capacitor to mda3n / mdb3n | 0.59 to 1.5 | 0.71 |
| B1, B2 | flying capacitor to mda3p / mdb3p | 0.59 to 1.5 | 0.54 |

`layout/rails.py` gives VDDP 3.21, VSS 3.22, VDDOD 2.72, VC 2.93, T1 1.67, T2 1.72, B1 and B2 1.11
ohm, so the rows pump_rail_vddp, _vss, _vddod and _vc still fail their 2 ohm; the halves of
VDDP, VDDOD and VC differ by 18, 55 and 39 % because mhold, mfl and mser stand on one side of the
axis only.

Along the charge path (VC port, mtn, T, B, mda3n, VSS) the segments sum to 4.9 ohm, along the
transfer path (VDDP, mda3p, B, T, mtp, VDDOD) to 3.7 ohm; the 0.5 ohm a segment aimed at is
reached by none. Two parts of each set a floor that wider metal does not lower:

- Magic's resistance extraction gives each diffusion contact 585 ohm on p diffusion and 185 ohm
  on n diffusion, so a device's source or drain reaches its metal through a fixed resistance. By
  count of contacts that is about 0.4 ohm for mtp (50 stripes of 28 contacts), 0.3 ohm for mtn,
  0.23 ohm for mda3n and mda3p, 2.1 ohm for mser and 1.1 to 1.3 ohm for mda2n and mda2p, which is
  why the second driver stages and mser stay over 2 ohm.
- Each port enters through its 8 µm metal5 strap, about 0.3 ohm by hand from the bottom edge to its lane;
  the VC capacitor, right above the port, lies 0.65 ohm from it.

The rest lies in the lanes along x (about 0.8 ohm by hand for VC from the axis to mtn) and in the
risers. The denser risers took VSS to mda2n from 25 to 3.2 ohm and T from mtn to the flying
capacitor by up to 0.5 ohm, but moved the rails' figures to the switches and last stages by 0.3
ohm at most; the VC plate moved none of them by more than 0.01 ohm.

Feeding the rails over the arrays as well, on metal5 bands from the port straps to drops beyond
the switches, took another 0.07 to 0.5 ohm off the rails (VC to mtn 1.27 ohm) but put each band
over the flying capacitors: the extraction then gave each top plate 4.4 pF more to the rails,
the loop bench below read 50 mA on its ipump probe against 44.8 mA without the bands, and VDDOD
sat 115 mV lower at 1.11 us. The bands were dropped. Bands that keep clear of the flying
capacitors would need the capacitor groups reordered.

## Area

The cell is 2017 µm by 427 µm, 0.862 mm² (salto_pump.area_um2 from the LVS run), against 1.32
mm² before. The kit's generator draws the MIM units at a pitch of 33.06 by 31.72 µm, so the 442
units (424 of the schematic and 18 of decoupling) alone take 0.46 mm², and the row and the band
under the arrays take another 0.28 mm². The 0.45 mm² aimed at is therefore out of reach with the
devices beside the arrays; it needs the devices and the lanes under the arrays, which their
metal3 bottom plates forbid in this drawing style.

## Results

On 2026-12-21, `signoff run` of the core configuration with `--only drc,lvs`, on this layout of
salto_pump:

| Check | Result |
|---|---|
| LVS, salto_pump | match |
| DRC, KLayout deck and Magic, salto_pump and salto_feedback | zero errors, 552 s |
| fault pump_half_copied (cf2's bottom plate on B1) | caught by LVS on the previous layout; the patch still applies |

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
the previous layout. The extraction has no resistance, so these runs do not show the rails' drops.

With the rails' resistance (the project's extraction of the pump alone, `layout/extract.tcl` and
`layout/reduce.py` on salto_pump), the same bench at tt, VF 2.8 V, 2026-12-21, one run each.
Figures are the averages over 1.11 to 1.16 us, the start of the measured window:

| Pump | VDDOD (V) | VC (V) | ipump (mA) | Bench |
|---|---|---|---|---|
| schematic | 3.775 | 1.037 | 39.0 | 5.792 mA, headroom 0.952 to 0.994 V, ripple 42.6 mV pp |
| extracted, this layout | 3.734 | 1.173 | 44.8 | window refused: VDDOD moved 14.6 mV in the 0.2 us before it |
| extracted, dense risers and the metal5 bands | 3.621 | 1.142 | 49.9 | window refused: VDDOD moved 23.5 mV |

With this layout VDDOD sits 41 mV under the schematic's level and is still falling by about
0.3 mV per 10 ns at 1.26 us, with VC 0.14 V higher and falling too; the pump still needs more
current from VDDP for the same load, so its output resistance with the rails is still higher
than the schematic's. The bench was not run at ss_cold, since tt already fails.

## Failures met

| Symptom | Cause | Fix |
|---|---|---|
| LVS: rn2 and VDDP one net | the first wide lane was packed with its lower edge on the top edge of the narrow lanes, with no spacing | the wide lanes start one lane spacing above the narrow ones |
| B1 and B2 lanes at different heights, so the halves' risers differed | each net took the lowest free height over its own span | B1 and B2 share one height over their joint span; T1 and T2 cannot, since each reaches the other half's gates |
| KLayout m3.3cd and Magic met3.3d (wide metal3 spacing) | 4 µm risers on VDDP and VDDOD are wide metal3, which needs 0.4 µm to its neighbours | risers kept under 3 µm (2.9 µm) |
| Magic reported 6 problems writing the GDS | the via4 areas of the 1.6 µm port lanes were inset by 0.32 µm, below Magic's 1.18 µm via4 tile | via4 areas are inset 0.12 µm, Magic's metal5 surround |
| xschem netlisting returned 10 | the new decoupling capacitor had been placed on RCS1's pins | moved to a free place of the sheet |
| Magic and KLayout met3.2 (metal3 spacing 0.05 µm) over mda3n and mdb3n | an array's B riser was allowed beside a driver's B riser of the same net, and stopped 0.05 µm short of it | a riser may only run down the middle of a riser of its own net; otherwise it keeps 0.5 µm from every riser |
| "no room for the risers of cdec_a" | with a riser every eighth stripe, mda3p leaves no 3 µm gap for the decoupling's risers to VDDP and VSS | the decoupling's risers run down the middle of mda3p's VDDP risers, which end at the VDDP lane |
| Metal5 bands over the arrays, fed from the 8 µm port straps, took under 0.1 ohm off VDDOD, VSS and VDDP | each band was reached through its port strap, up to 420 µm long, about 1.5 ohm by hand for the top band | none kept: see the next row |
| With the bands, the loop bench's ipump probe read 50 mA against 44.8 mA, and VDDOD sat 115 mV lower | the bands pass over the flying capacitors, 4.4 pF more from each top plate to the rails | bands dropped |
| Moving the rails above the plate lanes, with drops over each rail's own device, gained nothing | the rails' figures are set by the port straps, the lanes along x and the diffusion contacts, not by which lane is nearer the devices | the lanes keep their order |
