* drawn core: rf stage and quad

.subckt core rf a b lo_p lo_n if_p if_n ib vbl vqb off vcc vss
xrf rf a b ib vbl off vcc vss rf_stage
xquad a b lo_p lo_n if_p if_n vqb vcc vss quad
.ends core
