* TRIM PINS
* The code is held on the pins for the whole run; each deck sets trim_code.
.param trim0={trim_code - 2*floor(trim_code/2)}
.param trim1={floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim2={floor(trim_code/4)}
VTRIM0 TRIM0_drive 0 {vdd*trim0}
RTRIM0 TRIM0_drive TRIM0 200
VTRIM1 TRIM1_drive 0 {vdd*trim1}
RTRIM1 TRIM1_drive TRIM1 200
VTRIM2 TRIM2_drive 0 {vdd*trim2}
RTRIM2 TRIM2_drive TRIM2 200
