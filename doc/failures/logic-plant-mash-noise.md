# Logic: the count-level loop ran to its rails on MASH noise

The first count-level plant moved the VCO toward the divider word by 1/16 of the error each reference cycle, fed with the mean word of each 8-cycle step. The MASH's noise passed through this single lag almost whole, about 26 MHz peak at the VCO for the word 15.96, and the control voltage touched a rail in the worst-offset case and in the temperature case at ss_hot.

A second lag left 10 MHz peak, which still touched the rail in the worst-offset case at ss_hot, where the plan leaves only 5 MHz between the band's reach and the bottom of the spread. The plant now follows the word through three lags of 1/16 each (about 6 MHz peak). The rail touches that remain belong to the model and not to the logic, so the bench judges the reach of the spread span from the plant's figures and prints the share of cycles at a rail (0.11 % in that case).
