* betaref model check between the model data's points: VREF and supply current at other temperatures, supply and codes
.param vdd=3.15

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Xdut VDD VSS VREF trim3 trim2 trim1 trim0 betaref

* Each line "model_point T VDD CODE VREF IDD" of holdout.txt is one operating point. None of these
* temperatures, this supply or these codes is a point of the model data.
.control
echo "* betaref model check" > holdout.txt
foreach temperature -30 10 37 90 115
  option temp = $temperature
  foreach code 3 6 13
    let level = 3.15 * (floor($code / 8) - 2 * floor($code / 16))
    alter vtrim3 dc = $&level
    let level = 3.15 * (floor($code / 4) - 2 * floor($code / 8))
    alter vtrim2 dc = $&level
    let level = 3.15 * (floor($code / 2) - 2 * floor($code / 4))
    alter vtrim1 dc = $&level
    let level = 3.15 * ($code - 2 * floor($code / 2))
    alter vtrim0 dc = $&level
    op
    let vref_now = v(vref)
    let idd_now = abs(i(vdd)) * 1e6
    echo model_point $temperature 3.15 $code $&vref_now $&idd_now >> holdout.txt
    destroy all
  end
end
.endc
.end
