* A hand-made start table for tests/test_converter_start.py, written as `make converter_start` writes one.
* out is 0.9 V, 1 mV more a corner and 0.1 mV more a load; lx is out + 0.15 ohm (load + 0.5 mA a corner).
* Corners: 0 tt, 1 ss_cold, 2 ss_hot, 3 ff_cold, 4 ff_hot. Loads: 20, 60, 100 mA, the nearest taken.
.func start_out(corner, load) {corner == 0 ? (load < 0.04 ? 0.9 : load < 0.08 ? 0.9001 : 0.9002) : corner == 1 ? (load < 0.04 ? 0.901 : load < 0.08 ? 0.9011 : 0.9012) : corner == 2 ? (load < 0.04 ? 0.902 : load < 0.08 ? 0.9021 : 0.9022) : corner == 3 ? (load < 0.04 ? 0.903 : load < 0.08 ? 0.9031 : 0.9032) : corner == 4 ? (load < 0.04 ? 0.904 : load < 0.08 ? 0.9041 : 0.9042) : 0}
.func start_lx(corner, load) {corner == 0 ? (load < 0.04 ? 0.903 : load < 0.08 ? 0.9091 : 0.9152) : corner == 1 ? (load < 0.04 ? 0.904075 : load < 0.08 ? 0.910175 : 0.916275) : corner == 2 ? (load < 0.04 ? 0.90515 : load < 0.08 ? 0.91125 : 0.91735) : corner == 3 ? (load < 0.04 ? 0.906225 : load < 0.08 ? 0.912325 : 0.918425) : corner == 4 ? (load < 0.04 ? 0.9073 : load < 0.08 ? 0.9134 : 0.9195) : 0}
.func start_vc(corner, load) {corner == 0 ? (load < 0.04 ? 0.5 : load < 0.08 ? 0.501 : 0.502) : corner == 1 ? (load < 0.04 ? 0.51 : load < 0.08 ? 0.511 : 0.512) : corner == 2 ? (load < 0.04 ? 0.52 : load < 0.08 ? 0.521 : 0.522) : corner == 3 ? (load < 0.04 ? 0.53 : load < 0.08 ? 0.531 : 0.532) : corner == 4 ? (load < 0.04 ? 0.54 : load < 0.08 ? 0.541 : 0.542) : 0}
