* jtp_out stand-in of resistors for 4 fixed and 16 low-setting replica fingers, with ratio errors err_high and err_low
.subckt jtp_out drain gate rep src vss src_fixed src_low
rout drain src 100
rfixed rep src_fixed {4000 * (1 + err_high)}
rlow rep src_low {1 / (5 / (4000 * (1 + err_low)) - 1 / (4000 * (1 + err_high)))}
.ends jtp_out
