# ILFD injection gate above the budget line

The injection gate is biased from a replica whose source sits on vtune, so the gate stands one replica Vgs above vtune, and XMG needs its own Vds above that. The budget line asks vtune_max + Vgs(replica) + 0.25 V to stay within 1.71 V at ss_cold_low. On the drawn ILFD it is 1.884 V, 0.17 V over.

We read vtune and the replica gate at the DC operating point of each code, in the ilfd bench's chain (benches/ilfd.py SUPPLIES and chain, run by hand on build/extracted/merged with the committed VCO buffer and coils, 22 December 2026). The headroom is vdd less the replica gate (gr) at code 0, the highest vtune:

| corner | vtune at code 0 | replica gate | Vgs | headroom |
|---|---|---|---|---|
| tt | 0.772 V | 1.660 V | 0.889 V | 0.140 V |
| ss_hot | 0.695 V | 1.574 V | 0.879 V | 0.136 V |
| ff_cold | 0.848 V | 1.730 V | 0.882 V | 0.160 V |
| ss_cold_low | 0.700 V | 1.634 V | 0.934 V | 0.076 V |
| ff_hot_low | 0.714 V | 1.534 V | 0.820 V | 0.176 V |
| ss_passives_low | 0.737 V | 1.677 V | 0.940 V | 0.123 V |
| ff_passives_high | 0.802 V | 1.638 V | 0.836 V | 0.162 V |

The DAC's top tap is 0.88 V, but vtune at code 0 stays lower, because XMG runs out of Vds and the sink takes more than the replica gives (see the note on the replica sink offset). At ss_cold_low XMG is in triode, so its Vgs there is read at less than 20 uA and the line is optimistic. The 320 um varactors leave these figures unchanged, because the DAC and the replica are the same.

## Attempts

1. Low-threshold devices (nfet_01v8_lvt) for the varactors, the injection device and the replica, same sizes. The replica Vgs at ss_cold_low fell to 0.854 V, but vtune at code 0 rose to 0.728 V as XMG gained Vds, and the line came to 1.832 V. The maps moved little (1577 to 1786 MHz at tt, 1665 to 1784 MHz with the passives low) and the smallest steps fell to 1.6 to 5.8 MHz, because the varactors saturate at the top codes.
2. The DAC moved down to 0.24 to 0.58 V with 400 um varactors, so that the varactors work below inversion (attempt 2 of the note on DAC steps). The line came to 1.758 V (0.546 V, 0.962 V and 0.25 V), still 48 mV over, and the code nearest 1.596 GHz at tt no longer locked at 3.10 GHz from the seed.
3. Low-threshold devices as in attempt 1, the 280 um varactors and the DAC of attempt 2. The line is met at ss_cold_low (0.561 V, 0.865 V and 0.25 V, 1.676 V), with 0.284 V left across XMG. The map runs far too high, from 1695 to 1856 MHz at tt and from 1695 to 1917 MHz at ss_cold_low, so no window forms at any calibration frequency. Bringing it down needs the larger varactor share of attempt 2, which lost the lock range.

With the committed replica, vtune_max must stay under about 0.53 V at ss_cold_low. With the 320 um varactors the windows at ff_cold and with the passives low use codes at 0.69 to 0.74 V, and attempt 2 shows that a larger share, which would bring them lower, loses the lock range. The line, the windows and the lock rows were therefore not met together in any attempt while the gate bias is stacked on vtune. The gate must be biased another way, for example from a reference that is not referred to vtune, and that has not been built yet.
