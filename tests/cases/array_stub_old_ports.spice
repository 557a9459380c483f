* jtp_out stand-in with the port list from before the low setting
.subckt jtp_out drain gate rep src vss
rout drain src 100
rrep rep src 4000
.ends jtp_out
