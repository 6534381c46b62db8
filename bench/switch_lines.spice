* Probe mux gate lines from kit buffers on their own DVDD and DGND, each
* buffer's input held at a fixed level, as the control logic's output stage
* will drive them. tap selects PROBE0 to PROBE3. The reference switch is on.

.subckt switch_lines dvdd dgnd ser0 ser1 ser2 ser3 sh0 sh1 sh2 sh3 serref shref tap=0 level=1.8
vin_ser0 in_ser0 dgnd {level*(tap==0)}
vin_ser1 in_ser1 dgnd {level*(tap==1)}
vin_ser2 in_ser2 dgnd {level*(tap==2)}
vin_ser3 in_ser3 dgnd {level*(tap==3)}
vin_sh0 in_sh0 dgnd {level*(1-(tap==0))}
vin_sh1 in_sh1 dgnd {level*(1-(tap==1))}
vin_sh2 in_sh2 dgnd {level*(1-(tap==2))}
vin_sh3 in_sh3 dgnd {level*(1-(tap==3))}
xbuf_ser0 in_ser0 dgnd dgnd dvdd dvdd ser0 sky130_fd_sc_hd__buf_2
xbuf_ser1 in_ser1 dgnd dgnd dvdd dvdd ser1 sky130_fd_sc_hd__buf_2
xbuf_ser2 in_ser2 dgnd dgnd dvdd dvdd ser2 sky130_fd_sc_hd__buf_2
xbuf_ser3 in_ser3 dgnd dgnd dvdd dvdd ser3 sky130_fd_sc_hd__buf_2
xbuf_sh0 in_sh0 dgnd dgnd dvdd dvdd sh0 sky130_fd_sc_hd__buf_2
xbuf_sh1 in_sh1 dgnd dgnd dvdd dvdd sh1 sky130_fd_sc_hd__buf_2
xbuf_sh2 in_sh2 dgnd dgnd dvdd dvdd sh2 sky130_fd_sc_hd__buf_2
xbuf_sh3 in_sh3 dgnd dgnd dvdd dvdd sh3 sky130_fd_sc_hd__buf_2
xbuf_serref dvdd dgnd dgnd dvdd dvdd serref sky130_fd_sc_hd__buf_2
xbuf_shref dgnd dgnd dgnd dvdd dvdd shref sky130_fd_sc_hd__buf_2
.ends switch_lines
