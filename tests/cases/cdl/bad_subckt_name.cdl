.SUBCKT 1x A Y
.ENDS 1x
