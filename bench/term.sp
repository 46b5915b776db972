silvar termination resistance

xterm pp pn vct 0 silvar_term
ip pn pp dc 1m
vct vct 0 dc 1.2

.control
set num_threads=1
op
let rdiff = (v(pp) - v(pn)) / 1m
let rhalf = (v(pp) - v(vct)) / 1m
echo "rdiff_ohm = $&rdiff"
echo "rhalf_ohm = $&rhalf"
.endc
.end
