* {cell} {title}
{header}
{netlist}
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-12
{options}

vvdd vdd 0 {vdd}
vvss vss 0 0
{sources}
{loads}
xcell {ports} {cell}
.end
