* a node driven by a straight-segment wave, read by the closing-edge measures
vq Q 0 pwl(<<WAVE>>)
rq Q 0 1meg
.control
tran 0.1p <<STOP>> 0 0.5p
<<RUNS>>
.endc
.end
