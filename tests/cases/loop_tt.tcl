# Wake from standby at the typical corner with the saved codes
flo_hz          blocks
frac            blocks
band            blocks
icp             blocks
preset          blocks
mash            {0 0}
vctl_start_v    blocks
t_bias_on       2e-9
t_dac_on        20e-9
t_ring_on       60e-9
t_preset_open   110e-9
t_pump_on       110e-9
t_div_release   110e-9
t_stop          1e-6
t_step          2e-12
seed            1
