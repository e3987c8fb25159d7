* estimated wire loads doubled
.param wire=2
