.subckt rx_slice in out vss
rload in out 1k
.ends rx_slice
