* rageta test deck: no devices
.end
