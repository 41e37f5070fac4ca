* acxpi coupled pi: {npoints} points, ideal ramp sources, no device models
* Each source is 0 until its start, ramps straight to its swing (in VDD) and holds.
* A coupling capacitor of 0 F loads nothing in ngspice, so cc = 0 runs exactly as written.
.param r=1 cg=1f cc=1f cl=1f rv=1 ra=1
.param vstart=1p vend=2p vswing=1 astart=1p aend=2p aswing=0
* VICTIM
Vv vsrc 0 PWL(0 0 {{vstart}} 0 {{vend}} {{vswing}})
Rv vsrc vn {{rv}}
Rvl vn vf {{r}}
Cvn vn 0 {{cg/2}}
Cvf vf 0 {{cg/2}}
Clv vf 0 {{cl}}
* AGGRESSOR
Va asrc 0 PWL(0 0 {{astart}} 0 {{aend}} {{aswing}})
Ra asrc an {{ra}}
Ral an af {{r}}
Can an 0 {{cg/2}}
Caf af 0 {{cg/2}}
Cla af 0 {{cl}}
* COUPLING
Ccn vn an {{cc/2}}
Ccf vf af {{cc/2}}
.control
set num_threads=1
option noinit
{points}
.endc
.end
