* cmfb bench, composed for one run
.include "header.spice"
* Options
.option method=gear reltol=1e-4 klu
.param start_given=1
.end
