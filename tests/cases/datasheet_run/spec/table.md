| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| loop gain at 10 Hz, unity-gain feedback, 2 pF load | at least 60 | 68.465 | dB | ss_cold | 68.465 | 71.847 | met |
| unity-gain bandwidth at 2 pF, power-up trim code 100 | at least 20 | 21.916 | MHz | ss_cold | 21.916 | 30.456 | met |
| phase of the loop gain at the unity-gain frequency, plus 180 | at least 60 | 64.856 | deg | ff_hot | 64.856 | 67.859 | met |
| rising edge, unity-gain buffer, 2 pF, input 0.90 V to 1.15 V, 20 % to 80 % | at least 10 | 11.847 | V/us | ss_cold | 11.847 | 21.541 | met |
| falling edge, unity-gain buffer, 2 pF, input 1.15 V to 0.90 V, 20 % to 80 % | at least 10 | 10.413 | V/us | ss_cold | 10.413 | 19.898 | met |
| current into VDD, IBIAS excluded | at most 250 | 200.6 | uA | ff_hot | 93.902 | 200.6 | met |
| unity-gain bandwidth at the code that calibration picks, 25 MHz +-10% | at least 22.5, at most 27.5 |  | MHz |  |  |  | not measured |
| the trimmed bandwidth over 40 fixed-seed mismatch samples | at least 22.5, at most 27.5 |  | MHz |  |  |  | not measured |
| input-referred offset, unity-gain buffer | at most 2 | 1.3368 | mV | tt, sigma of 40 samples | 1.3368 | 1.3368 | met (stretch) |
| sum of W*L over the schematic's devices, dummies excluded | at most 500 | 4077.4 | um2 | tt | 4077.4 | 4077.4 | missed (stretch) |
| input-referred noise integrated from 1 kHz to 10 MHz | at most 100 | 93.823 | uVrms | ss_hot | 67.678 | 93.823 | met (stretch) |
| at 10 Hz; limit from the salp-swarm reference, Table 4 | at least 60 | 83.404 | dB | ff_cold | 83.404 | 100.84 | met (stretch) |
| at 10 Hz; limit from the salp-swarm reference, Table 4 | at least 60 | 68.619 | dB | ss_cold | 68.619 | 71.67 | met (stretch) |
| at 10 Hz; limit from the salp-swarm reference, Table 4 | at least 60 | 86.344 | dB | ff_cold | 86.344 | 119.87 | met (stretch) |
| loop gain at 10 Hz with the buffer's input and output at 0.90 V and 1.15 V | at least 60 | 63.669 | dB | ss_hot vcm=1.15 | 63.669 | 71.801 | met |
| smallest VDS - VDSAT over the signal and bias devices, start-up and dummies left out | at least 100 | 111.47 | mV | ff_hot vcm=1.15 | 111.47 | 165.46 | met |
| core current after a 1 us and a 1 ms supply ramp against its operating point | at most 5 | 0.013205 | % | sf | 0.00045249 | 0.013205 | met |
| start-up node st after each ramp; low keeps the pull-down MST1 off | at most 0.1 | 0.0034932 | V | ff_cold | 0.0014952 | 0.0034932 | met |
| supply rejection of VDD at 10 Hz over 40 fixed-seed mismatch samples | at least 60 | 72.793 | dB | tt sample 36 | 72.793 | 107.81 | met (stretch) |
| supply rejection of VSS at 10 Hz over 40 fixed-seed mismatch samples | at least 60 | 61.053 | dB | tt sample 27 | 61.053 | 113.52 | met (stretch) |
| common-mode rejection at 10 Hz over 40 fixed-seed mismatch samples | at least 60 | 63.029 | dB | tt sample 36 | 63.029 | 97.931 | met (stretch) |
