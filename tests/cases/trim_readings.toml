[[reading]]
# A reading as ngspice printed it on the stand-in.
name = "good"
request = 1
code = 0
error = "none"
offset_mv = 2.3861485107
common_mode = 1.6445349997
text = '''
ngspice 178 -> alterparam trim_code=0
ngspice 179 -> reset
Reset re-loads circuit * mintrel production trim bench

Circuit: * mintrel production trim bench

ngspice 180 -> option temp=27
ngspice 181 -> op
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 1
ngspice 182 -> echo "trim_reading 1 $curplot"
trim_reading 1 op1
ngspice 183 -> let trim_half = v(vdda)/2
ngspice 184 -> let trim_sign = v(trim5) gt trim_half
ngspice 185 -> let trim_magnitude = 16*(v(trim4) gt trim_half) + 8*(v(trim3) gt trim_half) + 4*(v(trim2) gt trim_half) + 2*(v(trim1) gt trim_half) + (v(trim0) gt trim_half)
ngspice 186 -> let trim_seen = trim_magnitude*(1 - 2*trim_sign)
ngspice 187 -> let trim_diff = v(outp) - v(outn)
ngspice 188 -> let trim_cm = (v(outp) + v(outn))/2
ngspice 189 -> let trim_supply = v(vdda)
ngspice 190 -> let trim_level = abs(v(trim0) - v(vdda)*(v(trim0) gt trim_half)) + abs(v(trim1) - v(vdda)*(v(trim1) gt trim_half)) + abs(v(trim2) - v(vdda)*(v(trim2) gt trim_half)) + abs(v(trim3) - v(vdda)*(v(trim3) gt trim_half)) + abs(v(trim4) - v(vdda)*(v(trim4) gt trim_half)) + abs(v(trim5) - v(vdda)*(v(trim5) gt trim_half))
ngspice 191 -> let trim_nswitch = @n.xdut.xswitch.xmsn.nsg13_hv_nmos[ids]
ngspice 192 -> let trim_pswitch = @n.xdut.xswitch.xmsp.nsg13_hv_pmos[ids]
ngspice 193 -> let trim_ntail = @n.xdut.xpairs.xmtn.nsg13_hv_nmos[ids]
ngspice 194 -> let trim_ptail = @n.xdut.xpairs.xmtp.nsg13_hv_pmos[ids]
ngspice 195 -> print trim_seen trim_diff trim_cm trim_supply trim_level trim_nswitch trim_pswitch trim_ntail trim_ptail
trim_seen = 0.0000000000e+00
trim_diff = 4.7722970214e-03
trim_cm = 1.6445349997e+00
trim_supply = 3.3000000000e+00
trim_level = 3.1335945278e-02
trim_nswitch = 0.0000000000e+00
trim_pswitch = 0.0000000000e+00
trim_ntail = 0.0000000000e+00
trim_ptail = 0.0000000000e+00
ngspice 196 -> echo "trim_end 1"
'''

[[reading]]
# ngspice fell back to a transient operating point and printed its values.
name = "fallback"
request = 1
code = 0
error = "OperatingPointError"
text = '''
ngspice 1557 -> alterparam trim_code=0
ngspice 1558 -> reset
Reset re-loads circuit * mintrel production trim bench

Circuit: * mintrel production trim bench

ngspice 1559 -> option temp=27
ngspice 1560 -> op
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Warning: singular matrix:  check node xdut.xcfloat.1

Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node xdut.xcfloat.1

Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: singular matrix:  check node xdut.xcfloat.1

Warning: singular matrix:  check node xdut.xcfloat.1

Warning: singular matrix:  check node xdut.xcfloat.1

Warning: singular matrix:  check node xdut.xcfloat.1

Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully

No. of Data Rows : 1
ngspice 1561 -> echo "trim_reading 1 $curplot"
trim_reading 1 op1
ngspice 1562 -> let trim_half = v(vdda)/2
ngspice 1563 -> let trim_sign = v(trim5) gt trim_half
ngspice 1564 -> let trim_magnitude = 16*(v(trim4) gt trim_half) + 8*(v(trim3) gt trim_half) + 4*(v(trim2) gt trim_half) + 2*(v(trim1) gt trim_half) + (v(trim0) gt trim_half)
ngspice 1565 -> let trim_seen = trim_magnitude*(1 - 2*trim_sign)
ngspice 1566 -> let trim_diff = v(outp) - v(outn)
ngspice 1567 -> let trim_cm = (v(outp) + v(outn))/2
ngspice 1568 -> let trim_supply = v(vdda)
ngspice 1569 -> let trim_level = abs(v(trim0) - v(vdda)*(v(trim0) gt trim_half)) + abs(v(trim1) - v(vdda)*(v(trim1) gt trim_half)) + abs(v(trim2) - v(vdda)*(v(trim2) gt trim_half)) + abs(v(trim3) - v(vdda)*(v(trim3) gt trim_half)) + abs(v(trim4) - v(vdda)*(v(trim4) gt trim_half)) + abs(v(trim5) - v(vdda)*(v(trim5) gt trim_half))
ngspice 1570 -> let trim_nswitch = @n.xdut.xswitch.xmsn.nsg13_hv_nmos[ids]
ngspice 1571 -> let trim_pswitch = @n.xdut.xswitch.xmsp.nsg13_hv_pmos[ids]
ngspice 1572 -> let trim_ntail = @n.xdut.xpairs.xmtn.nsg13_hv_nmos[ids]
ngspice 1573 -> let trim_ptail = @n.xdut.xpairs.xmtp.nsg13_hv_pmos[ids]
ngspice 1574 -> print trim_seen trim_diff trim_cm trim_supply trim_level trim_nswitch trim_pswitch trim_ntail trim_ptail
trim_seen = 0.0000000000e+00
trim_diff = 4.8121038060e-03
trim_cm = 1.6445537333e+00
trim_supply = 3.3000000000e+00
trim_level = 3.1204164800e-02
trim_nswitch = 0.0000000000e+00
trim_pswitch = 0.0000000000e+00
trim_ntail = 0.0000000000e+00
trim_ptail = 0.0000000000e+00
ngspice 1575 -> echo "trim_end 1"
'''

[[reading]]
# The operating point failed and left no vectors (node table shortened).
name = "failed"
request = 2
code = -5
error = "OperatingPointError"
text = '''
ngspice 1591 -> alterparam trim_code=-5
ngspice 1592 -> reset
Reset re-loads circuit * mintrel production trim bench

Circuit: * mintrel production trim bench

ngspice 1593 -> option temp=27
ngspice 1594 -> op
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Warning: singular matrix:  check node v.xdut.vloopa#branch

Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node v.xdut.vloopa#branch

Warning: singular matrix:  check node v.xdut.vloopa#branch

Warning: singular matrix:  check node v.xdut.vloopa#branch

Warning: singular matrix:  check node v.xdut.vloopa#branch

Warning: singular matrix:  check node v.xdut.vloopa#branch

Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small


Error: The operating point could not be simulated successfully.
    Any of the following steps may fail.!


DC solution failed -

Last Node Voltages
------------------

Node                                   Last Voltage        Previous Iter
----                                   ------------        -------------
vdda                                              0                 -nan
outp                                              0                 -nan
xdut.xrtopp.dt                                    0                 -nan
doAnalyses: OP:  Timestep too small; cause unrecorded.


op simulation(s) aborted
ngspice 1595 -> echo "trim_reading 2 $curplot"
trim_reading 2 op2
ngspice 1596 -> let trim_half = v(vdda)/2
Warning from checkvalid: vector vdda is not available or has zero length.
Error: RHS " v(vdda)/2" invalid
ngspice 1597 -> let trim_sign = v(trim5) gt trim_half
Warning from checkvalid: vector trim5 is not available or has zero length.
Error: RHS " v(trim5) gt trim_half" invalid
ngspice 1598 -> let trim_magnitude = 16*(v(trim4) gt trim_half) + 8*(v(trim3) gt trim_half) + 4*(v(trim2) gt trim_half) + 2*(v(trim1) gt trim_half) + (v(trim0) gt trim_half)
Warning from checkvalid: vector trim4 is not available or has zero length.
Error: RHS " 16*(v(trim4) gt trim_half) + 8*(v(trim3) gt trim_half) + 4*(v(trim2) gt trim_half) + 2*(v(trim1) gt trim_half) + (v(trim0) gt trim_half)" invalid
ngspice 1599 -> let trim_seen = trim_magnitude*(1 - 2*trim_sign)
Warning from checkvalid: vector trim_magnitude is not available or has zero length.
Error: RHS " trim_magnitude*(1 - 2*trim_sign)" invalid
ngspice 1600 -> let trim_diff = v(outp) - v(outn)
Warning from checkvalid: vector outp is not available or has zero length.
Error: RHS " v(outp) - v(outn)" invalid
ngspice 1601 -> let trim_cm = (v(outp) + v(outn))/2
Warning from checkvalid: vector outp is not available or has zero length.
Error: RHS " (v(outp) + v(outn))/2" invalid
ngspice 1602 -> let trim_supply = v(vdda)
Warning from checkvalid: vector vdda is not available or has zero length.
Error: RHS " v(vdda)" invalid
ngspice 1603 -> let trim_level = abs(v(trim0) - v(vdda)*(v(trim0) gt trim_half)) + abs(v(trim1) - v(vdda)*(v(trim1) gt trim_half)) + abs(v(trim2) - v(vdda)*(v(trim2) gt trim_half)) + abs(v(trim3) - v(vdda)*(v(trim3) gt trim_half)) + abs(v(trim4) - v(vdda)*(v(trim4) gt trim_half)) + abs(v(trim5) - v(vdda)*(v(trim5) gt trim_half))
Warning from checkvalid: vector trim0 is not available or has zero length.
Error: RHS " abs(v(trim0) - v(vdda)*(v(trim0) gt trim_half)) + abs(v(trim1) - v(vdda)*(v(trim1) gt trim_half)) + abs(v(trim2) - v(vdda)*(v(trim2) gt trim_half)) + abs(v(trim3) - v(vdda)*(v(trim3) gt trim_half)) + abs(v(trim4) - v(vdda)*(v(trim4) gt trim_half)) + abs(v(trim5) - v(vdda)*(v(trim5) gt trim_half))" invalid
ngspice 1604 -> print trim_seen trim_diff trim_cm trim_supply trim_level trim_nswitch trim_pswitch trim_ntail trim_ptail
Warning from checkvalid: vector trim_seen is not available or has zero length.
ngspice 1605 -> echo "trim_end 2"
'''

[[reading]]
name = "garbled_number"
request = 2
code = 4
error = "GarbledReading"
text = '''
ngspice 40 -> op
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
ngspice 41 -> echo "trim_reading 2 $curplot"
trim_reading 2 op2
ngspice 42 -> print trim_seen trim_diff trim_cm trim_supply trim_level trim_nswitch trim_pswitch trim_ntail trim_ptail
trim_seen = 4.0000000000e+00
trim_diff = 4.77229.70214e-03
trim_cm = 1.6445349997e+00
trim_supply = 3.3000000000e+00
trim_level = 3.1335945278e-02
trim_nswitch = 0.0000000000e+00
trim_pswitch = 0.0000000000e+00
trim_ntail = 0.0000000000e+00
trim_ptail = 0.0000000000e+00
'''

[[reading]]
name = "garbled_nan"
request = 2
code = 4
error = "GarbledReading"
text = '''
ngspice 40 -> op
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
ngspice 41 -> echo "trim_reading 2 $curplot"
trim_reading 2 op2
ngspice 42 -> print trim_seen trim_diff trim_cm trim_supply trim_level trim_nswitch trim_pswitch trim_ntail trim_ptail
trim_seen = 4.0000000000e+00
trim_diff = nan
trim_cm = 1.6445349997e+00
trim_supply = 3.3000000000e+00
trim_level = 3.1335945278e-02
trim_nswitch = 0.0000000000e+00
trim_pswitch = 0.0000000000e+00
trim_ntail = 0.0000000000e+00
trim_ptail = 0.0000000000e+00
'''

[[reading]]
name = "garbled_code"
request = 2
code = 4
error = "GarbledReading"
text = '''
ngspice 40 -> op
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
ngspice 41 -> echo "trim_reading 2 $curplot"
trim_reading 2 op2
ngspice 42 -> print trim_seen trim_diff trim_cm trim_supply trim_level trim_nswitch trim_pswitch trim_ntail trim_ptail
trim_seen = 4.5000000000e+00
trim_diff = 1.2722970214e-03
trim_cm = 1.6445349997e+00
trim_supply = 3.3000000000e+00
trim_level = 3.1335945278e-02
trim_nswitch = 0.0000000000e+00
trim_pswitch = 0.0000000000e+00
trim_ntail = 0.0000000000e+00
trim_ptail = 0.0000000000e+00
'''

[[reading]]
name = "missing_value"
request = 2
code = 4
error = "MissingReading"
text = '''
ngspice 40 -> op
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
ngspice 41 -> echo "trim_reading 2 $curplot"
trim_reading 2 op2
ngspice 42 -> print trim_seen trim_diff trim_cm trim_supply trim_level trim_nswitch trim_pswitch trim_ntail trim_ptail
trim_seen = 4.0000000000e+00
trim_cm = 1.6445349997e+00
trim_supply = 3.3000000000e+00
trim_level = 3.1335945278e-02
trim_nswitch = 0.0000000000e+00
trim_pswitch = 0.0000000000e+00
trim_ntail = 0.0000000000e+00
trim_ptail = 0.0000000000e+00
'''

[[reading]]
name = "missing_tag"
request = 2
code = 4
error = "MissingReading"
text = '''
ngspice 40 -> op
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
ngspice 41 -> echo "trim_reading 2 $curplot"
ngspice 42 -> print trim_seen trim_diff trim_cm trim_supply trim_level trim_nswitch trim_pswitch trim_ntail trim_ptail
trim_seen = 4.0000000000e+00
trim_diff = 1.2722970214e-03
trim_cm = 1.6445349997e+00
trim_supply = 3.3000000000e+00
trim_level = 3.1335945278e-02
trim_nswitch = 0.0000000000e+00
trim_pswitch = 0.0000000000e+00
trim_ntail = 0.0000000000e+00
trim_ptail = 0.0000000000e+00
'''

[[reading]]
name = "missing_analysis"
request = 2
code = 4
error = "MissingReading"
text = '''
ngspice 40 -> op

No. of Data Rows : 1
ngspice 41 -> echo "trim_reading 2 $curplot"
trim_reading 2 op2
ngspice 42 -> print trim_seen trim_diff trim_cm trim_supply trim_level trim_nswitch trim_pswitch trim_ntail trim_ptail
trim_seen = 4.0000000000e+00
trim_diff = 1.2722970214e-03
trim_cm = 1.6445349997e+00
trim_supply = 3.3000000000e+00
trim_level = 3.1335945278e-02
trim_nswitch = 0.0000000000e+00
trim_pswitch = 0.0000000000e+00
trim_ntail = 0.0000000000e+00
trim_ptail = 0.0000000000e+00
'''

[[reading]]
# The printed tag belongs to the request before.
name = "stale_tag"
request = 2
code = 4
error = "StaleReading"
text = '''
ngspice 40 -> op
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
ngspice 41 -> echo "trim_reading 1 $curplot"
trim_reading 1 op1
ngspice 42 -> print trim_seen trim_diff trim_cm trim_supply trim_level trim_nswitch trim_pswitch trim_ntail trim_ptail
trim_seen = 4.0000000000e+00
trim_diff = 1.2722970214e-03
trim_cm = 1.6445349997e+00
trim_supply = 3.3000000000e+00
trim_level = 3.1335945278e-02
trim_nswitch = 0.0000000000e+00
trim_pswitch = 0.0000000000e+00
trim_ntail = 0.0000000000e+00
trim_ptail = 0.0000000000e+00
'''

[[reading]]
# After the good reading, a new tag on the plot that the good reading came from.
name = "stale_plot"
request = 2
code = 4
error = "StaleReading"
earlier = "good"
text = '''
ngspice 40 -> op
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
ngspice 41 -> echo "trim_reading 2 $curplot"
trim_reading 2 op1
ngspice 42 -> print trim_seen trim_diff trim_cm trim_supply trim_level trim_nswitch trim_pswitch trim_ntail trim_ptail
trim_seen = 4.0000000000e+00
trim_diff = 1.2722970214e-03
trim_cm = 1.6445349997e+00
trim_supply = 3.3000000000e+00
trim_level = 3.1335945278e-02
trim_nswitch = 0.0000000000e+00
trim_pswitch = 0.0000000000e+00
trim_ntail = 0.0000000000e+00
trim_ptail = 0.0000000000e+00
'''

[[reading]]
name = "repeated_tag"
request = 2
code = 4
error = "RepeatedReading"
text = '''
ngspice 40 -> op
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
ngspice 41 -> echo "trim_reading 2 $curplot"
trim_reading 2 op2
ngspice 42 -> print trim_seen trim_diff trim_cm trim_supply trim_level trim_nswitch trim_pswitch trim_ntail trim_ptail
trim_seen = 4.0000000000e+00
trim_diff = 1.2722970214e-03
trim_cm = 1.6445349997e+00
trim_supply = 3.3000000000e+00
trim_level = 3.1335945278e-02
trim_nswitch = 0.0000000000e+00
trim_pswitch = 0.0000000000e+00
trim_ntail = 0.0000000000e+00
trim_ptail = 0.0000000000e+00
ngspice 43 -> op
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
ngspice 44 -> echo "trim_reading 2 $curplot"
trim_reading 2 op2
ngspice 45 -> print trim_seen trim_diff trim_cm trim_supply trim_level trim_nswitch trim_pswitch trim_ntail trim_ptail
trim_seen = 4.0000000000e+00
trim_diff = 1.2722970214e-03
trim_cm = 1.6445349997e+00
trim_supply = 3.3000000000e+00
trim_level = 3.1335945278e-02
trim_nswitch = 0.0000000000e+00
trim_pswitch = 0.0000000000e+00
trim_ntail = 0.0000000000e+00
trim_ptail = 0.0000000000e+00
'''

[[reading]]
name = "repeated_value"
request = 2
code = 4
error = "RepeatedReading"
text = '''
ngspice 40 -> op
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
ngspice 41 -> echo "trim_reading 2 $curplot"
trim_reading 2 op2
ngspice 42 -> print trim_seen trim_diff trim_cm trim_supply trim_level trim_nswitch trim_pswitch trim_ntail trim_ptail
trim_seen = 4.0000000000e+00
trim_diff = 1.2722970214e-03
trim_cm = 1.6445349997e+00
trim_supply = 3.3000000000e+00
trim_level = 3.1335945278e-02
trim_nswitch = 0.0000000000e+00
trim_pswitch = 0.0000000000e+00
trim_ntail = 0.0000000000e+00
trim_ptail = 0.0000000000e+00
trim_diff = 1.2722970214e-03
'''

[[reading]]
# The circuit saw code 5 where 4 was asked for.
name = "wrong_code"
request = 2
code = 4
error = "WrongCode"
text = '''
ngspice 40 -> op
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
ngspice 41 -> echo "trim_reading 2 $curplot"
trim_reading 2 op2
ngspice 42 -> print trim_seen trim_diff trim_cm trim_supply trim_level trim_nswitch trim_pswitch trim_ntail trim_ptail
trim_seen = 5.0000000000e+00
trim_diff = 1.2722970214e-03
trim_cm = 1.6445349997e+00
trim_supply = 3.3000000000e+00
trim_level = 3.1335945278e-02
trim_nswitch = 0.0000000000e+00
trim_pswitch = 0.0000000000e+00
trim_ntail = 0.0000000000e+00
trim_ptail = 0.0000000000e+00
'''

[[reading]]
name = "wrong_sign"
request = 2
code = 4
error = "WrongCode"
text = '''
ngspice 40 -> op
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
ngspice 41 -> echo "trim_reading 2 $curplot"
trim_reading 2 op2
ngspice 42 -> print trim_seen trim_diff trim_cm trim_supply trim_level trim_nswitch trim_pswitch trim_ntail trim_ptail
trim_seen = -4.0000000000e+00
trim_diff = 1.2722970214e-03
trim_cm = 1.6445349997e+00
trim_supply = 3.3000000000e+00
trim_level = 3.1335945278e-02
trim_nswitch = 0.0000000000e+00
trim_pswitch = 0.0000000000e+00
trim_ntail = 0.0000000000e+00
trim_ptail = 0.0000000000e+00
'''

[[reading]]
name = "wrong_temperature"
request = 2
code = 4
error = "OutOfRange"
text = '''
ngspice 40 -> op
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000

No. of Data Rows : 1
ngspice 41 -> echo "trim_reading 2 $curplot"
trim_reading 2 op2
ngspice 42 -> print trim_seen trim_diff trim_cm trim_supply trim_level trim_nswitch trim_pswitch trim_ntail trim_ptail
trim_seen = 4.0000000000e+00
trim_diff = 1.2722970214e-03
trim_cm = 1.6445349997e+00
trim_supply = 3.3000000000e+00
trim_level = 3.1335945278e-02
trim_nswitch = 0.0000000000e+00
trim_pswitch = 0.0000000000e+00
trim_ntail = 0.0000000000e+00
trim_ptail = 0.0000000000e+00
'''

[[reading]]
name = "common_mode"
request = 2
code = 4
error = "OutOfRange"
text = '''
ngspice 40 -> op
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
ngspice 41 -> echo "trim_reading 2 $curplot"
trim_reading 2 op2
ngspice 42 -> print trim_seen trim_diff trim_cm trim_supply trim_level trim_nswitch trim_pswitch trim_ntail trim_ptail
trim_seen = 4.0000000000e+00
trim_diff = 1.2722970214e-03
trim_cm = 1.6800000000e+00
trim_supply = 3.3000000000e+00
trim_level = 3.1335945278e-02
trim_nswitch = 0.0000000000e+00
trim_pswitch = 0.0000000000e+00
trim_ntail = 0.0000000000e+00
trim_ptail = 0.0000000000e+00
'''

[[reading]]
name = "saturated"
request = 2
code = 4
error = "OutOfRange"
text = '''
ngspice 40 -> op
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
ngspice 41 -> echo "trim_reading 2 $curplot"
trim_reading 2 op2
ngspice 42 -> print trim_seen trim_diff trim_cm trim_supply trim_level trim_nswitch trim_pswitch trim_ntail trim_ptail
trim_seen = 4.0000000000e+00
trim_diff = 1.2100000000e+00
trim_cm = 1.6445349997e+00
trim_supply = 3.3000000000e+00
trim_level = 3.1335945278e-02
trim_nswitch = 0.0000000000e+00
trim_pswitch = 0.0000000000e+00
trim_ntail = 0.0000000000e+00
trim_ptail = 0.0000000000e+00
'''

[[reading]]
# A trim pin half-way between the rails.
name = "pin_level"
request = 2
code = 4
error = "OutOfRange"
text = '''
ngspice 40 -> op
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
ngspice 41 -> echo "trim_reading 2 $curplot"
trim_reading 2 op2
ngspice 42 -> print trim_seen trim_diff trim_cm trim_supply trim_level trim_nswitch trim_pswitch trim_ntail trim_ptail
trim_seen = 4.0000000000e+00
trim_diff = 1.2722970214e-03
trim_cm = 1.6445349997e+00
trim_supply = 3.3000000000e+00
trim_level = 1.1000000000e+00
trim_nswitch = 0.0000000000e+00
trim_pswitch = 0.0000000000e+00
trim_ntail = 0.0000000000e+00
trim_ptail = 0.0000000000e+00
'''
