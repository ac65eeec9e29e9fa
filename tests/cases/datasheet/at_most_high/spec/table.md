| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hold static noise margin | at least 150 | 333.63 | mV | sf_m40 | 333.63 | 439.65 | met |
| cells that flip in a half-selected column | at most 0 | 0 |  | tt_27 sample 1 | 0 | 0 | met |
| read access time | at most 20 | 7.5 | ns | ss_m40 | 2.9264 | 6.6995 | met |
| write time, both data values | at most 10 | 17.95 | ns | sf_m40 vdd=0.9 | 7.368 | 17.95 | missed |
| bitcell footprint | no limit | 13.459 | um2 | tt_27 | 13.459 | 13.459 | measured (stretch) |
| hold SNM mean minus three sigma | at least 150 | 307.71 | mV | fs_m40, 3sigma of 40 samples | 307.71 | 480.11 | met (stretch) |
