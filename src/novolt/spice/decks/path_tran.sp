* {top} {title}
{header}
{subcircuits}
.option klu method=gear reltol={reltol} chgtol=1e-16 trtol={trtol} abstol=1e-12
{options}

vvdd vdd 0 {vdd}
vvss vss 0 0
{sources}
{loads}
{wires}
{instances}
{nodeset}
.end
