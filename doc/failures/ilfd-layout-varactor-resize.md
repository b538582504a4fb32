# ILFD layout: varactors left at their old size

When the varactors XVA and XVB were widened in the schematic from 280 um (56 fingers) to 320 um (64 fingers), the drawn cell still had 28 fingers in each of its two rows, and LVS of the ilfd cell (`signoff run signoff/ilfd.toml --only drc,lvs`) failed with:

```
XVA is nfet_01v8 W=320 L=0.3 in the schematic and W=280 L=0.3 in the layout; XVB is nfet_01v8 W=320 L=0.3 in the schematic and W=280 L=0.3 in the layout
```

Every bench that simulates the extracted ILFD would have run the old varactors.

## Fix

Each varactor row was given 32 fingers of 5 um. The rows keep their centres (x = 40 um and its mirror), so they grow by 1.18 um on each side and their gate risers move out with them. The tank trunks, the td and ts risers and the ports at the top edge stay where they are, and no neighbouring device had to move. Both DRC decks were clean, LVS matched 38 devices and 11 ports, and the wiring capacitance of the extracted cell rose from 1037.5 to 1048.2 fF.

The schematic went back to 280 um, and the rows are drawn with 28 fingers again. A resize of the varactors to 320 um is drawn by setting the finger count of the four `mos XV...` rows in layout/ilfd.tcl to 32, and needs no other change.
