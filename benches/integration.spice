* Transient integration options

* Keep the default tolerances, because reltol=1e-4 pulls the step of a running tank down to about 2 ps and doubles the run time
.option method=trap
