#!/bin/sh
# writes the noise cases, each a folder in the form of a noise run: sh make_noise_cases.sh
set -e
cd "$(dirname "$0")"

# an ngspice ascii raw file of noise spectra: spectra FILE [SCALE [FREQUENCIES]]. Devices on stdin,
# "name density" a line for a flat spectrum, else "name d1 d2 ..." one density a point.
# onoise_spectrum is their sum in power, its density times SCALE. Each device gets a thermal part
# beside it, and resistors a part named with spaces, as ngspice writes them, so that a reader that
# sums the parts counts them twice.
spectra() {
    awk -v total_scale="${2:-1}" -v frequencies="${3:-1e3 1e4 1e5 1.001e6}" '
    BEGIN { points = split(frequencies, frequency, " ") }
    NF > 0 {
        devices++
        name[devices] = $1
        for (point = 1; point <= points; point++) {
            density[devices, point] = (NF == 2) ? $2 : $(point + 1)
        }
    }
    END {
        variables = 0
        add("frequency", "frequency grid=3")
        add("inoise_spectrum", "voltage-density")
        for (device = 1; device <= devices; device++) {
            part[variables] = device
            add("onoise_" name[device], "voltage-density")
            part[variables] = device
            add("onoise_" name[device] "_thermal", "voltage-density")
            if (name[device] ~ /nr1$/) {
                part[variables] = device
                add("onoise_" name[device] "_body thermal noise", "voltage-density")
            }
        }
        add("onoise_spectrum", "voltage-density")

        print "Title: * noise of the column in both phases"
        print "Date: Thu Jan  1 00:00:00  1970"
        print "Command: ngspice-45"
        print "Plotname: Noise Spectral Density Curves"
        print "Flags: real"
        print "No. Variables: " variables
        print "No. Points: " points
        print "Variables:"
        for (column = 0; column < variables; column++) {
            printf "\t%d\t%s\t%s\n", column, label[column], kind[column]
        }
        print "Values:"
        for (point = 1; point <= points; point++) {
            power = 0
            for (device = 1; device <= devices; device++) {
                power += density[device, point] ^ 2
            }
            total = sqrt(power) * total_scale
            printf " %d\t%.15e\n", point - 1, frequency[point]
            printf "\t%.15e\n", total / 4
            for (column = 2; column < variables - 1; column++) {
                printf "\t%.15e\n", density[part[column], point]
            }
            printf "\t%.15e\n", total
        }
        print ""
    }
    function add(text, type) {
        label[variables] = text
        kind[variables] = type
        variables++
    }' > "$1"
}

# the good run: each block flat from 1 kHz to 1.001 MHz, so that a density of v/1000 integrates
# to v rms. Two blocks of each phase are split 0.6 to 0.8 between two devices.
# device, then its density in the hold and the reset phase, - where it makes none
good_devices() {
    cat <<EOF
n.xcore.xota.x0.nsg13_hv_pmos 0.96e-7 0.7e-7
n.xcore.xota.x17.nsg13_hv_nmos 1.28e-7 -
n.xcore.xreplica.x2.nsg13_hv_nmos 0.2e-7 0.1e-7
n.xcore.xbias.xm1.nsg13_hv_nmos 0.8e-7 0.5e-7
n.xcore.xbias.xrs.nr1 0.6e-7 -
n.xcore.xsource.xmsink.nsg13_hv_nmos 0.6e-7 0.4e-7
r.xcore.xcds.xcs1.r1 0.2e-7 0.18e-7
n.xcore.xcds.xmn.nsg13_hv_nmos - 0.24e-7
n.xrig.xpixel.xmsf.nsg13_hv_nmos 0.8e-7 0.3e-7
n.xrig.xrsupply.nr1 0.2e-7 0.1e-7
n.xnext.xmn.nsg13_hv_nmos 0.4e-7 0.2e-7
EOF
}

# the good devices of one phase, hold or reset
devices() {
    good_devices | awk -v column="$([ "$1" = hold ] && echo 2 || echo 3)" '$column != "-" { print $1, $column }'
}

write_good() {
    mkdir -p "$1"
    cat > "$1/run.log" <<EOF

Note: No compatibility mode selected!

Circuit: noise of the column in both phases

Doing analysis at TEMP = 85.000000 and TNOM = 27.000000

op_out_v = 0.8012
op_x_v = 0.8005
cs_f = 1.0E-12
cf_f = 2.5E-13
csample_f = 1.0E-12

Doing analysis at TEMP = 85.000000 and TNOM = 27.000000

stage1_gain = 188.4
stage2_gain = 76.26
a0_db = 83.15

Doing analysis at TEMP = 85.000000 and TNOM = 27.000000

cx_f = 1.0E-13

Doing analysis at TEMP = 85.000000 and TNOM = 27.000000

ASCII raw file "noise_hold.raw"
ASCII raw file "noise_reset.raw"
Note: Simulation executed from .control section
EOF
    devices hold | spectra "$1/noise_hold.raw"
    devices reset | spectra "$1/noise_reset.raw"
}

# a case from the good run, its log changed by the sed script $2
from_log() {
    write_good "$1"
    sed -i -e "$2" "$1/run.log"
}

# a case from the good run, the devices of phase $2 changed by the sed script $3 and the total's
# density scaled by $4
from_spectra() {
    write_good "$1"
    devices "$2" | sed -e "$3" | spectra "$1/noise_$2.raw" "${4:-1}"
}

write_good noise_good

# operating points
from_log noise_railed 's/^op_out_v = .*/op_out_v = 2.95/; s/^stage1_gain = .*/stage1_gain = 6.0/; s/^stage2_gain = .*/stage2_gain = 1.6/; s/^a0_db = .*/a0_db = 19.65/'
from_log noise_stage1_low 's/^stage1_gain = .*/stage1_gain = 6.0/; s/^a0_db = .*/a0_db = 53.21/'
from_log noise_stage2_low 's/^stage2_gain = .*/stage2_gain = 1.6/; s/^a0_db = .*/a0_db = 49.58/'
from_log noise_a0_low 's/^stage1_gain = .*/stage1_gain = 90.0/; s/^stage2_gain = .*/stage2_gain = 32.0/; s/^a0_db = .*/a0_db = 69.19/'
from_log noise_transient_op '/^op_out_v/i Note: Transient op started\nNote: Transient op finished successfully'
from_log noise_out_11mv 's/^op_out_v = .*/op_out_v = 0.811/'
from_log noise_out_minus_9mv 's/^op_out_v = .*/op_out_v = 0.7915/'

# log parts
from_log noise_missing_part '/^stage2_gain/d'
from_log noise_garbled 's/^cx_f = .*/cx_f = nan/'
from_log noise_twice '/^cs_f/a cs_f = 2.0E-12'
from_log noise_wide_caps 's/^cs_f = .*/cs_f = 1.1E-12/; s/^cf_f = .*/cf_f = 2.75E-13/; s/^csample_f = .*/csample_f = 1.1E-12/'

# spectra
from_spectra noise_loud_pixel hold 's/^\(n.xrig.xpixel.xmsf.nsg13_hv_nmos\) .*/\1 8e-7/'
from_spectra noise_device_twice reset '/^n.xcore.xbias.xm1\./p'
from_spectra noise_no_block reset '$a n.xcore.xspare.x0.nsg13_hv_nmos 0.1e-7'
from_spectra noise_block_empty hold '/xreplica/d'
from_spectra noise_listed_twice hold '' 0.95
from_spectra noise_device_missing reset '' 1.123903

write_good noise_missing_spectrum
rm noise_missing_spectrum/noise_reset.raw
write_good noise_garbled_spectrum
sed -i -e '/^ 2\t/{n;n;s/.*/\tnan/}' noise_garbled_spectrum/noise_hold.raw
write_good noise_truncated_spectrum
sed -i -e '$d' noise_truncated_spectrum/noise_reset.raw
sed -i -e '$d' noise_truncated_spectrum/noise_reset.raw
write_good noise_other_plot
sed -i -e 's/^Plotname: .*/Plotname: Integrated Noise/' noise_other_plot/noise_hold.raw

# the trapezoid: 1 to 4e-12 V^2/Hz over 1 kHz, then 4e-12 down to 0 over 2 kHz, 6.5e-9 V^2 in all
mkdir -p noise_trapezoid
spectra noise_trapezoid/noise_hold.raw 1 "1e3 2e3 4e3" <<EOF
n.xcore.xota.x0.nsg13_hv_pmos 1e-6 2e-6 0
EOF
