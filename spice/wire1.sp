* estimated wire loads at their nominal value
.param wire=1
