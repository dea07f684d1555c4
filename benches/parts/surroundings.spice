* the column's drive on every bench that reads through a pixel, bench part: the source impedances
* of the supply, the reference and the clocks, the pixel follower and the column line. Each bench
* drives the *_source nodes with its own waveforms and places the next stage on out and sample.
* Instances expand in the order written, which sets the order of the mismatch draws of the offset
* bench, so the next stage stays after the column in the bench.
.subckt surroundings supply vdd vss vref_source vref reset_source reset sel_source sample_source sample fd_drive col

* supply shared by the ip and the pixel
xrsupply supply vdd vss rppd w=20u l=0.5u

* reference, 200 ohm buffer output
xrvref vref_source vref vss rppd w=2u l=1.27u

* clocks behind 1 kohm drivers
xrreset reset_source reset vss rppd w=0.5u l=1.67u
xrsel sel_source sel vss rppd w=0.5u l=1.67u
xrsample sample_source sample vss rppd w=0.5u l=1.67u

xpixel vdd vss col sel fd_drive pixel
xline col vss column_line
.ends surroundings
