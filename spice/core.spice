* drawn core: rf stage and quad

.subckt core rf a b lo_p lo_n if_p if_n ib vbl vqb vl hold off off_ab vcc vss
xrf rf a b ib vbl hold off off_ab vcc vss rf_stage
xquad a b lo_p lo_n if_p if_n vqb vl vss quad
.ends core
