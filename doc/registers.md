# Control registers

The registers of sarild_ctrl sit on a simple synchronous bus clocked by ref_clk. A write takes place on the rising edge of ref_clk while reg_we is asserted, and reg_rdata follows reg_addr without a clock. Every register is cleared to its reset value by rst_n low. Unused bits read 0, and so does every address not listed.

| address | register | bits | reset | access |
|---|---|---|---|---|
| 0x0 | ratio_int | [4:0] | 16 | read, write |
| 0x1 | ratio_frac | [19:0] | 0 | read, write |
| 0x2 | spread_depth | [16:0] | 84111 | read, write |
| 0x3 | spread_step | [7:0] | 53 | read, write |
| 0x4 | control | [3:0] | 0 | read, write |
| 0x5 | band_manual, dac_manual | [3:0], [7:4] | 8, 8 | read, write |
| 0x6 | status | [23:0] | none | read only |

The control bits are spread_en [0], cal_start [1], manual band [2] and manual dac [3].

The status word holds the band in use [3:0], the DAC code in use [7:4], the last calibration count [17:8], cal_done [18], cal_fail [19], lock [20] and lol [21].

## Divider word

The MASH steps on the rising edge of ref_clk with the fraction in ratio_frac. On the following falling edge the divider word is loaded as ratio = ratio_int + offset, where the offset lies in -3..+4. The word is clamped to 0..31, so a bad ratio_int can never wrap it. The MMD samples the word half a reference cycle later.

## Present cut

Calibration, lock detection, spreading and the sequencer are not in this cut. Out of reset the outputs are set as follows:

- band and dac come from band_manual and dac_manual whatever the control bits say.
- vco_en is asserted and hold is released on the first ref_clk edge after reset.
- cal_done, cal_fail, lock and lol read 0, and the count field of status reads 0.
- The MASH is cleared while hold is high.
