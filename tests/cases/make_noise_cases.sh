#!/bin/sh
# writes the damaged noise logs from noise_good.log: sh make_noise_cases.sh
set -e
cd "$(dirname "$0")"

sed -e 's/^op_out_v = .*/op_out_v = 2.950000e+00/' -e 's/^op_m6_vds_v = .*/op_m6_vds_v = 2.950000e+00/' -e 's/^op_m7_vds_v = .*/op_m7_vds_v = -3.500000e-01/' noise_good.log > noise_railed.log
sed -e 's/^op_m6_vds_v = .*/op_m6_vds_v = 1.200000e-01/' noise_good.log > noise_m6_triode.log
sed -e 's/^op_m7_vds_v = .*/op_m7_vds_v = -1.800000e-01/' noise_good.log > noise_m7_triode.log
sed -e 's/^op_m1_vds_v = .*/op_m1_vds_v = 1.500000e-01/' noise_good.log > noise_m1_triode.log
sed -e '/^op_out_v/i Note: Transient op started\nNote: Transient op finished successfully' noise_good.log > noise_transient_op.log
sed -e '/^noise_hold_out_v/d' noise_good.log > noise_missing_part.log
sed -e 's/^noise_hold_out_v = .*/noise_hold_out_v = nan/' noise_good.log > noise_garbled.log
sed -e '/^cs_f/a cs_f = 2.000000e-12' noise_good.log > noise_twice.log
sed -e 's/^op_out_v = .*/op_out_v = 8.110000e-01/' noise_good.log > noise_out_11mv.log
sed -e 's/^op_out_v = .*/op_out_v = 7.915000e-01/' noise_good.log > noise_out_minus_9mv.log
