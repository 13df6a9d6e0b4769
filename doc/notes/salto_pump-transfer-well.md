# salto_pump: transfer PMOS well forward-biased at each transfer

## Symptom

At 8.6 mA the top plate rises 0.33 V above VDDOD at the start of each transfer (schematic, tt). The transfer PMOS has its n-well on VDDOD, so its source junction is forward-biased by that much for a fraction of a nanosecond every 5 ns. The architecture's device budget allows 0.3 V.

## Cause

The top plate starts each transfer at VC + VDDP and VDDOD sits Iload·Rout below it. The step is shared between the switch channel and the driver, and the junction sees the part across the channel.

## Options

- Switch each well to the higher of its top plate and VDDOD with a small cross-coupled PMOS pair, the usual bulk selector of charge pumps.
- A wider transfer PMOS lowers the step but raises the reverse flow at the clock edges, which costs more output resistance than it saves.

The charge NMOS has its body on VSS rather than on VC for the same reason: with the body on VC its drain would be forward-biased by about 0.45 V each time the bottom plate falls.

## Status

Open. The first cut keeps the well on VDDOD.
