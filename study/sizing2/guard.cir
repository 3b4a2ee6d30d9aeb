* bc_rx_pair second sizing study, junction guard alone
.include corner.inc
.include options.ctl
.end
