* NAKIVA control levels for the code held by the source vcodev, from the decoder's table
* The code is rounded, since a sweep may land a hair off an integer.
vcodev CODEV 0 {code}
bc0 D0 0 v = {vddl} * (floor(ctlmask0 / pwr(2, floor(v(codev) + 0.5))) - 2 * floor(ctlmask0 / pwr(2, floor(v(codev) + 0.5) + 1)))
bc1 D1 0 v = {vddl} * (floor(ctlmask1 / pwr(2, floor(v(codev) + 0.5))) - 2 * floor(ctlmask1 / pwr(2, floor(v(codev) + 0.5) + 1)))
bc2 D2 0 v = {vddl} * (floor(ctlmask2 / pwr(2, floor(v(codev) + 0.5))) - 2 * floor(ctlmask2 / pwr(2, floor(v(codev) + 0.5) + 1)))
bc3 D3 0 v = {vddl} * (floor(ctlmask3 / pwr(2, floor(v(codev) + 0.5))) - 2 * floor(ctlmask3 / pwr(2, floor(v(codev) + 0.5) + 1)))
bc4 D4 0 v = {vddl} * (floor(ctlmask4 / pwr(2, floor(v(codev) + 0.5))) - 2 * floor(ctlmask4 / pwr(2, floor(v(codev) + 0.5) + 1)))
bc5 D5 0 v = {vddl} * (floor(ctlmask5 / pwr(2, floor(v(codev) + 0.5))) - 2 * floor(ctlmask5 / pwr(2, floor(v(codev) + 0.5) + 1)))
bc6 D6 0 v = {vddl} * (floor(ctlmask6 / pwr(2, floor(v(codev) + 0.5))) - 2 * floor(ctlmask6 / pwr(2, floor(v(codev) + 0.5) + 1)))
bc7 D7 0 v = {vddl} * (floor(ctlmask7 / pwr(2, floor(v(codev) + 0.5))) - 2 * floor(ctlmask7 / pwr(2, floor(v(codev) + 0.5) + 1)))
bc8 D8 0 v = {vddl} * (floor(ctlmask8 / pwr(2, floor(v(codev) + 0.5))) - 2 * floor(ctlmask8 / pwr(2, floor(v(codev) + 0.5) + 1)))
bc9 D9 0 v = {vddl} * (floor(ctlmask9 / pwr(2, floor(v(codev) + 0.5))) - 2 * floor(ctlmask9 / pwr(2, floor(v(codev) + 0.5) + 1)))
bc10 D10 0 v = {vddl} * (floor(ctlmask10 / pwr(2, floor(v(codev) + 0.5))) - 2 * floor(ctlmask10 / pwr(2, floor(v(codev) + 0.5) + 1)))
bc11 D11 0 v = {vddl} * (floor(ctlmask11 / pwr(2, floor(v(codev) + 0.5))) - 2 * floor(ctlmask11 / pwr(2, floor(v(codev) + 0.5) + 1)))
bc12 D12 0 v = {vddl} * (floor(ctlmask12 / pwr(2, floor(v(codev) + 0.5))) - 2 * floor(ctlmask12 / pwr(2, floor(v(codev) + 0.5) + 1)))
bc13 D13 0 v = {vddl} * (floor(ctlmask13 / pwr(2, floor(v(codev) + 0.5))) - 2 * floor(ctlmask13 / pwr(2, floor(v(codev) + 0.5) + 1)))
bc14 D14 0 v = {vddl} * (floor(ctlmask14 / pwr(2, floor(v(codev) + 0.5))) - 2 * floor(ctlmask14 / pwr(2, floor(v(codev) + 0.5) + 1)))
bc15 D15 0 v = {vddl} * (floor(ctlmask15 / pwr(2, floor(v(codev) + 0.5))) - 2 * floor(ctlmask15 / pwr(2, floor(v(codev) + 0.5) + 1)))
bc16 D16 0 v = {vddl} * (floor(ctlmask16 / pwr(2, floor(v(codev) + 0.5))) - 2 * floor(ctlmask16 / pwr(2, floor(v(codev) + 0.5) + 1)))
bc17 D17 0 v = {vddl} * (floor(ctlmask17 / pwr(2, floor(v(codev) + 0.5))) - 2 * floor(ctlmask17 / pwr(2, floor(v(codev) + 0.5) + 1)))
bc18 D18 0 v = {vddl} * (floor(ctlmask18 / pwr(2, floor(v(codev) + 0.5))) - 2 * floor(ctlmask18 / pwr(2, floor(v(codev) + 0.5) + 1)))
bc19 D19 0 v = {vddl} * (floor(ctlmask19 / pwr(2, floor(v(codev) + 0.5))) - 2 * floor(ctlmask19 / pwr(2, floor(v(codev) + 0.5) + 1)))
