# test input of tests/test_char.py: a configuration that does not parse
[[cell]
name = "tesmo_rbuf_4"
fixture = "xfoot1 VSS VGND VDD VSS tesmo_foot1_hv"
