#!/bin/sh
# writes noise_good.log and the damaged noise logs made from it: sh make_noise_cases.sh
set -e
cd "$(dirname "$0")"

cat > noise_good.log <<EOF

Note: No compatibility mode selected!

Circuit: noise of the column in both phases

Doing analysis at TEMP = 85.000000 and TNOM = 27.000000

op_out_v = 8.012000e-01
op_x_v = 8.005000e-01
op_m1_vds_v = 6.100000e-01
op_m1_vdsat_v = 1.910000e-01
op_m2_vds_v = 8.320000e-01
op_m2_vdsat_v = 1.910000e-01
op_m4_vds_v = 8.310000e-01
op_m4_vdsat_v = 3.640000e-01
op_m6_vds_v = 8.012000e-01
op_m6_vdsat_v = 1.500000e-01
op_m7_vds_v = -2.498800e+00
op_m7_vdsat_v = -2.000000e-01
cs_f = 1.000000e-12
cf_f = 2.500000e-13
cx_f = 1.000000e-13
csample_f = 1.000000e-12
noise_hold_total_v = 2.200000e-04
noise_hold_ota_v = 1.600000e-04
noise_hold_rz_bias_v = 2.000000e-05
noise_hold_bias_v = 1.000000e-04
noise_hold_source_v = 6.000000e-05
noise_hold_cds_v = 2.000000e-05
noise_hold_pixel_v = 8.000000e-05
noise_hold_rig_v = 2.000000e-05
noise_hold_next_v = 4.000000e-05
noise_reset_total_v = 1.067708e-04
noise_reset_ota_v = 7.000000e-05
noise_reset_rz_bias_v = 1.000000e-05
noise_reset_bias_v = 5.000000e-05
noise_reset_source_v = 4.000000e-05
noise_reset_cds_v = 3.000000e-05
noise_reset_pixel_v = 3.000000e-05
noise_reset_rig_v = 1.000000e-05
noise_reset_next_v = 2.000000e-05
Note: Simulation executed from .control section
EOF

sed -e 's/^op_out_v = .*/op_out_v = 2.950000e+00/' -e 's/^op_m6_vds_v = .*/op_m6_vds_v = 2.950000e+00/' -e 's/^op_m7_vds_v = .*/op_m7_vds_v = -3.500000e-01/' noise_good.log > noise_railed.log
sed -e 's/^op_m6_vds_v = .*/op_m6_vds_v = 1.200000e-01/' noise_good.log > noise_m6_triode.log
sed -e 's/^op_m7_vds_v = .*/op_m7_vds_v = -1.800000e-01/' noise_good.log > noise_m7_triode.log
sed -e 's/^op_m1_vds_v = .*/op_m1_vds_v = 1.500000e-01/' noise_good.log > noise_m1_triode.log
sed -e '/^op_out_v/i Note: Transient op started\nNote: Transient op finished successfully' noise_good.log > noise_transient_op.log
sed -e '/^noise_hold_source_v/d' noise_good.log > noise_missing_part.log
sed -e 's/^noise_hold_bias_v = .*/noise_hold_bias_v = nan/' noise_good.log > noise_garbled.log
sed -e '/^cs_f/a cs_f = 2.000000e-12' noise_good.log > noise_twice.log
sed -e '/^noise_reset_bias_v/a noise_reset_bias_v = 5.000000e-05' noise_good.log > noise_block_twice.log
sed -e 's/^noise_hold_ota_v = .*/noise_hold_ota_v = 1.800000e-04/' noise_good.log > noise_listed_twice.log
sed -e 's/^noise_reset_total_v = .*/noise_reset_total_v = 1.200000e-04/' noise_good.log > noise_device_missing.log
sed -e 's/^noise_hold_pixel_v = .*/noise_hold_pixel_v = 8.000000e-04/' -e 's/^noise_hold_total_v = .*/noise_hold_total_v = 8.258329e-04/' noise_good.log > noise_loud_pixel.log
sed -e 's/^cs_f = .*/cs_f = 1.100000e-12/' -e 's/^cf_f = .*/cf_f = 2.750000e-13/' -e 's/^csample_f = .*/csample_f = 1.100000e-12/' noise_good.log > noise_wide_caps.log
sed -e 's/^op_out_v = .*/op_out_v = 8.110000e-01/' noise_good.log > noise_out_11mv.log
sed -e 's/^op_out_v = .*/op_out_v = 7.915000e-01/' noise_good.log > noise_out_minus_9mv.log
