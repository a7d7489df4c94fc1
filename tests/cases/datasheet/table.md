| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply applied to the sense amplifiers during the array read | at least 1.6, at most 1.95 | 1.61 | V | ss | 1.61 | 1.93 | met |
| input-referred offset, mean +- 3 sigma over 40 fixed-seed samples | at least -24, at most 24 | 19.875 | mV | ss, 3sigma of 40 samples | -16.5 | 19.875 | met |
| SAE to Q at a 10 mV differential input, worse of both signs | at most 3 | 2.2083 | ns | ss temp=-40 | 1.2413 | 2.2083 | met |
| bitline difference of the weakest cell at the strobe | at least 20 | 22.25 | mV | ss | 22.25 | 35.5 | met |
| scan-chain bits shifted out wrong | at most 0 |  |  |  |  |  | not measured |
| one sense amplifier with its guard rings | at most 400 | 365.25 | um2 | the bounding box of puf_sa | 365.25 | 365.25 | met |
| bits of the 16x16 model array read wrong | at most 0 | 0 |  | tt | 0 | 0 | met |
| sense-amplifier supply energy per bit read | no limit | 691.81 | fJ | tt | 583.19 | 791.86 | measured (stretch) |
