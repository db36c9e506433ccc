* Held output droop and injection
* Case low holds 0.8 V and then sees 1.2 V on vtable, case high the reverse.

* supplies
Vdda  vdda  0 {vdd}
Vssa  vssa  0 0
Vddd  vddd  0 {vdd}
Vssd  vssd  0 0
Vhalf half  0 {vdd/2}

* controls through kit buffers, about 100 ps edges
Vtrack track_src 0 pwl(0 {vdd} 75n {vdd} 75.1n 0)
Varm   arm_src   0 pwl(0 0 50n 0 50.1n {vdd})
Vtrip  trip_src  0 pwl(0 {vdd} 150n {vdd} 150.1n 0)
Xbtrack track_src vssd vssd vddd vddd track sky130_fd_sc_hd__buf_2
Xbarm   arm_src   vssd vssd vddd vddd arm   sky130_fd_sc_hd__buf_2
Xbtrip  trip_src  vssd vssd vddd vddd trip_n sky130_fd_sc_hd__buf_2

* table code, stepped to the other end after the opening
Vcode_low  code_low_src  0 pwl(0 0 180n 0 180.1n {vdd})
Vcode_high code_high_src 0 pwl(0 {vdd} 180n {vdd} 180.1n 0)

* offset trim held at mid code
Vtrim_high trim_high 0 {vdd}
Vtrim_low  trim_low  0 0

* case low, real ladder on vtable
Vtop_low     top_src_low     0 {vref_top}
Vbottom_low  bottom_src_low  0 {vref_bottom}
Vtrimref_low trimref_src_low 0 {vref_trim}
Rtop_low     top_src_low     top_low     5
Rbottom_low  bottom_src_low  bottom_low  5
Rtrimref_low trimref_src_low trimref_low 5
Ctop_low     top_low     vssa 100p
Cbottom_low  bottom_low  vssa 100p
Ctrimref_low trimref_low vssa 100p
Xdrv_low_4 code_low_src vssd vssd vddd vddd code4_low sky130_fd_sc_hd__buf_2
Cw_low_4 code4_low vssd 10f
Xdrv_low_3 code_low_src vssd vssd vddd vddd code3_low sky130_fd_sc_hd__buf_2
Cw_low_3 code3_low vssd 10f
Xdrv_low_2 code_low_src vssd vssd vddd vddd code2_low sky130_fd_sc_hd__buf_2
Cw_low_2 code2_low vssd 10f
Xdrv_low_1 code_low_src vssd vssd vddd vddd code1_low sky130_fd_sc_hd__buf_2
Cw_low_1 code1_low vssd 10f
Xdrv_low_0 code_low_src vssd vssd vddd vddd code0_low sky130_fd_sc_hd__buf_2
Cw_low_0 code0_low vssd 10f
Xladder_low vdda vssa trimref_low bottom_low top_low code4_low code3_low code2_low code1_low code0_low
+ trim_high trim_low trim_low trim_low vtable_low vreset_low ladder
Cw_vtable_low vtable_low vssa 10f
Xlow vdda vssa vtable_low vn_low vout_low trip_n track arm hold_low sampler
Ibias_low vdda ibias_low 10u
Xbuf_low  vdda vssa bottom_low vn_low vout_low ibias_low buffer
Cout_low  vout_low vssa 2p

* case high, real ladder on vtable
Vtop_high     top_src_high     0 {vref_top}
Vbottom_high  bottom_src_high  0 {vref_bottom}
Vtrimref_high trimref_src_high 0 {vref_trim}
Rtop_high     top_src_high     top_high     5
Rbottom_high  bottom_src_high  bottom_high  5
Rtrimref_high trimref_src_high trimref_high 5
Ctop_high     top_high     vssa 100p
Cbottom_high  bottom_high  vssa 100p
Ctrimref_high trimref_high vssa 100p
Xdrv_high_4 code_high_src vssd vssd vddd vddd code4_high sky130_fd_sc_hd__buf_2
Cw_high_4 code4_high vssd 10f
Xdrv_high_3 code_high_src vssd vssd vddd vddd code3_high sky130_fd_sc_hd__buf_2
Cw_high_3 code3_high vssd 10f
Xdrv_high_2 code_high_src vssd vssd vddd vddd code2_high sky130_fd_sc_hd__buf_2
Cw_high_2 code2_high vssd 10f
Xdrv_high_1 code_high_src vssd vssd vddd vddd code1_high sky130_fd_sc_hd__buf_2
Cw_high_1 code1_high vssd 10f
Xdrv_high_0 code_high_src vssd vssd vddd vddd code0_high sky130_fd_sc_hd__buf_2
Cw_high_0 code0_high vssd 10f
Xladder_high vdda vssa trimref_high bottom_high top_high code4_high code3_high code2_high code1_high code0_high
+ trim_high trim_low trim_low trim_low vtable_high vreset_high ladder
Cw_vtable_high vtable_high vssa 10f
Xhigh vdda vssa vtable_high vn_high vout_high trip_n track arm hold_high sampler
Ibias_high vdda ibias_high 10u
Xbuf_high  vdda vssa bottom_high vn_high vout_high ibias_high buffer
Cout_high  vout_high vssa 2p

.save v(half) v(trip_n) v(vtable_low) v(vtable_high) v(vout_low) v(vout_high) v(xlow.gate_s2)

* Hold the time step to 10 ps across the opening, because a coarser step
* misreads the charge that S2 leaves on the plate by up to 0.7 mV, and to
* 50 ps around it until the table step has settled. The hold runs at 0.5 ns.
Vguard guard 0 pwl(0 0 140.00n 0 140.05n 0 140.10n 0 140.15n 0 140.20n 0 140.25n 0 140.30n 0 140.35n 0 140.40n 0 140.45n 0 140.50n 0 140.55n 0 140.60n 0 140.65n 0 140.70n 0 140.75n 0 140.80n 0 140.85n 0 140.90n 0 140.95n 0 141.00n 0 141.05n 0 141.10n 0 141.15n 0 141.20n 0 141.25n 0 141.30n 0 141.35n 0 141.40n 0 141.45n 0 141.50n 0 141.55n 0 141.60n 0 141.65n 0 141.70n 0 141.75n 0 141.80n 0 141.85n 0 141.90n 0 141.95n 0 142.00n 0 142.05n 0 142.10n 0 142.15n 0 142.20n 0 142.25n 0 142.30n 0 142.35n 0 142.40n 0 142.45n 0 142.50n 0 142.55n 0 142.60n 0 142.65n 0 142.70n 0 142.75n 0 142.80n 0 142.85n 0 142.90n 0 142.95n 0 143.00n 0 143.05n 0 143.10n 0 143.15n 0 143.20n 0 143.25n 0 143.30n 0 143.35n 0 143.40n 0 143.45n 0 143.50n 0 143.55n 0 143.60n 0 143.65n 0 143.70n 0 143.75n 0 143.80n 0 143.85n 0 143.90n 0 143.95n 0 144.00n 0 144.05n 0 144.10n 0 144.15n 0 144.20n 0 144.25n 0 144.30n 0 144.35n 0 144.40n 0 144.45n 0 144.50n 0 144.55n 0 144.60n 0 144.65n 0 144.70n 0 144.75n 0 144.80n 0 144.85n 0 144.90n 0 144.95n 0 145.00n 0 145.05n 0 145.10n 0 145.15n 0 145.20n 0 145.25n 0 145.30n 0 145.35n 0 145.40n 0 145.45n 0 145.50n 0 145.55n 0 145.60n 0 145.65n 0 145.70n 0 145.75n 0 145.80n 0 145.85n 0 145.90n 0 145.95n 0 146.00n 0 146.05n 0 146.10n 0 146.15n 0 146.20n 0 146.25n 0 146.30n 0 146.35n 0 146.40n 0 146.45n 0 146.50n 0 146.55n 0 146.60n 0 146.65n 0 146.70n 0 146.75n 0 146.80n 0 146.85n 0 146.90n 0 146.95n 0 147.00n 0 147.05n 0 147.10n 0 147.15n 0 147.20n 0 147.25n 0 147.30n 0 147.35n 0 147.40n 0 147.45n 0 147.50n 0 147.55n 0 147.60n 0 147.65n 0 147.70n 0 147.75n 0 147.80n 0 147.85n 0 147.90n 0 147.95n 0 148.00n 0 148.05n 0 148.10n 0 148.15n 0 148.20n 0 148.25n 0 148.30n 0 148.35n 0 148.40n 0 148.45n 0 148.50n 0 148.55n 0 148.60n 0 148.65n 0 148.70n 0 148.75n 0 148.80n 0 148.85n 0 148.90n 0 148.95n 0 149.00n 0 149.05n 0 149.10n 0 149.15n 0 149.20n 0 149.25n 0 149.30n 0 149.35n 0 149.40n 0 149.45n 0 149.50n 0 149.55n 0 149.60n 0 149.65n 0 149.70n 0 149.75n 0 149.80n 0 149.85n 0 149.90n 0 149.95n 0 150.00n 0 150.01n 0 150.02n 0 150.03n 0 150.04n 0 150.05n 0 150.06n 0 150.07n 0 150.08n 0 150.09n 0 150.10n 0 150.11n 0 150.12n 0 150.13n 0 150.14n 0 150.15n 0 150.16n 0 150.17n 0 150.18n 0 150.19n 0 150.20n 0 150.21n 0 150.22n 0 150.23n 0 150.24n 0 150.25n 0 150.26n 0 150.27n 0 150.28n 0 150.29n 0 150.30n 0 150.31n 0 150.32n 0 150.33n 0 150.34n 0 150.35n 0 150.36n 0 150.37n 0 150.38n 0 150.39n 0 150.40n 0 150.41n 0 150.42n 0 150.43n 0 150.44n 0 150.45n 0 150.46n 0 150.47n 0 150.48n 0 150.49n 0 150.50n 0 150.51n 0 150.52n 0 150.53n 0 150.54n 0 150.55n 0 150.56n 0 150.57n 0 150.58n 0 150.59n 0 150.60n 0 150.61n 0 150.62n 0 150.63n 0 150.64n 0 150.65n 0 150.66n 0 150.67n 0 150.68n 0 150.69n 0 150.70n 0 150.71n 0 150.72n 0 150.73n 0 150.74n 0 150.75n 0 150.76n 0 150.77n 0 150.78n 0 150.79n 0 150.80n 0 150.81n 0 150.82n 0 150.83n 0 150.84n 0 150.85n 0 150.86n 0 150.87n 0 150.88n 0 150.89n 0 150.90n 0 150.91n 0 150.92n 0 150.93n 0 150.94n 0 150.95n 0 150.96n 0 150.97n 0 150.98n 0 150.99n 0 151.00n 0 151.01n 0 151.02n 0 151.03n 0 151.04n 0 151.05n 0 151.06n 0 151.07n 0 151.08n 0 151.09n 0 151.10n 0 151.11n 0 151.12n 0 151.13n 0 151.14n 0 151.15n 0 151.16n 0 151.17n 0 151.18n 0 151.19n 0 151.20n 0 151.21n 0 151.22n 0 151.23n 0 151.24n 0 151.25n 0 151.26n 0 151.27n 0 151.28n 0 151.29n 0 151.30n 0 151.31n 0 151.32n 0 151.33n 0 151.34n 0 151.35n 0 151.36n 0 151.37n 0 151.38n 0 151.39n 0 151.40n 0 151.41n 0 151.42n 0 151.43n 0 151.44n 0 151.45n 0 151.46n 0 151.47n 0 151.48n 0 151.49n 0 151.50n 0 151.51n 0 151.52n 0 151.53n 0 151.54n 0 151.55n 0 151.56n 0 151.57n 0 151.58n 0 151.59n 0 151.60n 0 151.61n 0 151.62n 0 151.63n 0 151.64n 0 151.65n 0 151.66n 0 151.67n 0 151.68n 0 151.69n 0 151.70n 0 151.71n 0 151.72n 0 151.73n 0 151.74n 0 151.75n 0 151.76n 0 151.77n 0 151.78n 0 151.79n 0 151.80n 0 151.81n 0 151.82n 0 151.83n 0 151.84n 0 151.85n 0 151.86n 0 151.87n 0 151.88n 0 151.89n 0 151.90n 0 151.91n 0 151.92n 0 151.93n 0 151.94n 0 151.95n 0 151.96n 0 151.97n 0 151.98n 0 151.99n 0 152.00n 0 152.01n 0 152.02n 0 152.03n 0 152.04n 0 152.05n 0 152.06n 0 152.07n 0 152.08n 0 152.09n 0 152.10n 0 152.11n 0 152.12n 0 152.13n 0 152.14n 0 152.15n 0 152.16n 0 152.17n 0 152.18n 0 152.19n 0 152.20n 0 152.21n 0 152.22n 0 152.23n 0 152.24n 0 152.25n 0 152.26n 0 152.27n 0 152.28n 0 152.29n 0 152.30n 0 152.31n 0 152.32n 0 152.33n 0 152.34n 0 152.35n 0 152.36n 0 152.37n 0 152.38n 0 152.39n 0 152.40n 0 152.41n 0 152.42n 0 152.43n 0 152.44n 0 152.45n 0 152.46n 0 152.47n 0 152.48n 0 152.49n 0 152.50n 0 152.55n 0 152.60n 0 152.65n 0 152.70n 0 152.75n 0 152.80n 0 152.85n 0 152.90n 0 152.95n 0 153.00n 0 153.05n 0 153.10n 0 153.15n 0 153.20n 0 153.25n 0 153.30n 0 153.35n 0 153.40n 0 153.45n 0 153.50n 0 153.55n 0 153.60n 0 153.65n 0 153.70n 0 153.75n 0 153.80n 0 153.85n 0 153.90n 0 153.95n 0 154.00n 0 154.05n 0 154.10n 0 154.15n 0 154.20n 0 154.25n 0 154.30n 0 154.35n 0 154.40n 0 154.45n 0 154.50n 0 154.55n 0 154.60n 0 154.65n 0 154.70n 0 154.75n 0 154.80n 0 154.85n 0 154.90n 0 154.95n 0 155.00n 0 155.05n 0 155.10n 0 155.15n 0 155.20n 0 155.25n 0 155.30n 0 155.35n 0 155.40n 0 155.45n 0 155.50n 0 155.55n 0 155.60n 0 155.65n 0 155.70n 0 155.75n 0 155.80n 0 155.85n 0 155.90n 0 155.95n 0 156.00n 0 156.05n 0 156.10n 0 156.15n 0 156.20n 0 156.25n 0 156.30n 0 156.35n 0 156.40n 0 156.45n 0 156.50n 0 156.55n 0 156.60n 0 156.65n 0 156.70n 0 156.75n 0 156.80n 0 156.85n 0 156.90n 0 156.95n 0 157.00n 0 157.05n 0 157.10n 0 157.15n 0 157.20n 0 157.25n 0 157.30n 0 157.35n 0 157.40n 0 157.45n 0 157.50n 0 157.55n 0 157.60n 0 157.65n 0 157.70n 0 157.75n 0 157.80n 0 157.85n 0 157.90n 0 157.95n 0 158.00n 0 158.05n 0 158.10n 0 158.15n 0 158.20n 0 158.25n 0 158.30n 0 158.35n 0 158.40n 0 158.45n 0 158.50n 0 158.55n 0 158.60n 0 158.65n 0 158.70n 0 158.75n 0 158.80n 0 158.85n 0 158.90n 0 158.95n 0 159.00n 0 159.05n 0 159.10n 0 159.15n 0 159.20n 0 159.25n 0 159.30n 0 159.35n 0 159.40n 0 159.45n 0 159.50n 0 159.55n 0 159.60n 0 159.65n 0 159.70n 0 159.75n 0 159.80n 0 159.85n 0 159.90n 0 159.95n 0 160.00n 0 160.05n 0 160.10n 0 160.15n 0 160.20n 0 160.25n 0 160.30n 0 160.35n 0 160.40n 0 160.45n 0 160.50n 0 160.55n 0 160.60n 0 160.65n 0 160.70n 0 160.75n 0 160.80n 0 160.85n 0 160.90n 0 160.95n 0 161.00n 0 161.05n 0 161.10n 0 161.15n 0 161.20n 0 161.25n 0 161.30n 0 161.35n 0 161.40n 0 161.45n 0 161.50n 0 161.55n 0 161.60n 0 161.65n 0 161.70n 0 161.75n 0 161.80n 0 161.85n 0 161.90n 0 161.95n 0 162.00n 0 162.05n 0 162.10n 0 162.15n 0 162.20n 0 162.25n 0 162.30n 0 162.35n 0 162.40n 0 162.45n 0 162.50n 0 162.55n 0 162.60n 0 162.65n 0 162.70n 0 162.75n 0 162.80n 0 162.85n 0 162.90n 0 162.95n 0 163.00n 0 163.05n 0 163.10n 0 163.15n 0 163.20n 0 163.25n 0 163.30n 0 163.35n 0 163.40n 0 163.45n 0 163.50n 0 163.55n 0 163.60n 0 163.65n 0 163.70n 0 163.75n 0 163.80n 0 163.85n 0 163.90n 0 163.95n 0 164.00n 0 164.05n 0 164.10n 0 164.15n 0 164.20n 0 164.25n 0 164.30n 0 164.35n 0 164.40n 0 164.45n 0 164.50n 0 164.55n 0 164.60n 0 164.65n 0 164.70n 0 164.75n 0 164.80n 0 164.85n 0 164.90n 0 164.95n 0 165.00n 0 165.05n 0 165.10n 0 165.15n 0 165.20n 0 165.25n 0 165.30n 0 165.35n 0 165.40n 0 165.45n 0 165.50n 0 165.55n 0 165.60n 0 165.65n 0 165.70n 0 165.75n 0 165.80n 0 165.85n 0 165.90n 0 165.95n 0 166.00n 0 166.05n 0 166.10n 0 166.15n 0 166.20n 0 166.25n 0 166.30n 0 166.35n 0 166.40n 0 166.45n 0 166.50n 0 166.55n 0 166.60n 0 166.65n 0 166.70n 0 166.75n 0 166.80n 0 166.85n 0 166.90n 0 166.95n 0 167.00n 0 167.05n 0 167.10n 0 167.15n 0 167.20n 0 167.25n 0 167.30n 0 167.35n 0 167.40n 0 167.45n 0 167.50n 0 167.55n 0 167.60n 0 167.65n 0 167.70n 0 167.75n 0 167.80n 0 167.85n 0 167.90n 0 167.95n 0 168.00n 0 168.05n 0 168.10n 0 168.15n 0 168.20n 0 168.25n 0 168.30n 0 168.35n 0 168.40n 0 168.45n 0 168.50n 0 168.55n 0 168.60n 0 168.65n 0 168.70n 0 168.75n 0 168.80n 0 168.85n 0 168.90n 0 168.95n 0 169.00n 0 169.05n 0 169.10n 0 169.15n 0 169.20n 0 169.25n 0 169.30n 0 169.35n 0 169.40n 0 169.45n 0 169.50n 0 169.55n 0 169.60n 0 169.65n 0 169.70n 0 169.75n 0 169.80n 0 169.85n 0 169.90n 0 169.95n 0 170.00n 0 170.05n 0 170.10n 0 170.15n 0 170.20n 0 170.25n 0 170.30n 0 170.35n 0 170.40n 0 170.45n 0 170.50n 0 170.55n 0 170.60n 0 170.65n 0 170.70n 0 170.75n 0 170.80n 0 170.85n 0 170.90n 0 170.95n 0 171.00n 0 171.05n 0 171.10n 0 171.15n 0 171.20n 0 171.25n 0 171.30n 0 171.35n 0 171.40n 0 171.45n 0 171.50n 0 171.55n 0 171.60n 0 171.65n 0 171.70n 0 171.75n 0 171.80n 0 171.85n 0 171.90n 0 171.95n 0 172.00n 0 172.05n 0 172.10n 0 172.15n 0 172.20n 0 172.25n 0 172.30n 0 172.35n 0 172.40n 0 172.45n 0 172.50n 0 172.55n 0 172.60n 0 172.65n 0 172.70n 0 172.75n 0 172.80n 0 172.85n 0 172.90n 0 172.95n 0 173.00n 0 173.05n 0 173.10n 0 173.15n 0 173.20n 0 173.25n 0 173.30n 0 173.35n 0 173.40n 0 173.45n 0 173.50n 0 173.55n 0 173.60n 0 173.65n 0 173.70n 0 173.75n 0 173.80n 0 173.85n 0 173.90n 0 173.95n 0 174.00n 0 174.05n 0 174.10n 0 174.15n 0 174.20n 0 174.25n 0 174.30n 0 174.35n 0 174.40n 0 174.45n 0 174.50n 0 174.55n 0 174.60n 0 174.65n 0 174.70n 0 174.75n 0 174.80n 0 174.85n 0 174.90n 0 174.95n 0 175.00n 0 175.05n 0 175.10n 0 175.15n 0 175.20n 0 175.25n 0 175.30n 0 175.35n 0 175.40n 0 175.45n 0 175.50n 0 175.55n 0 175.60n 0 175.65n 0 175.70n 0 175.75n 0 175.80n 0 175.85n 0 175.90n 0 175.95n 0 176.00n 0 176.05n 0 176.10n 0 176.15n 0 176.20n 0 176.25n 0 176.30n 0 176.35n 0 176.40n 0 176.45n 0 176.50n 0 176.55n 0 176.60n 0 176.65n 0 176.70n 0 176.75n 0 176.80n 0 176.85n 0 176.90n 0 176.95n 0 177.00n 0 177.05n 0 177.10n 0 177.15n 0 177.20n 0 177.25n 0 177.30n 0 177.35n 0 177.40n 0 177.45n 0 177.50n 0 177.55n 0 177.60n 0 177.65n 0 177.70n 0 177.75n 0 177.80n 0 177.85n 0 177.90n 0 177.95n 0 178.00n 0 178.05n 0 178.10n 0 178.15n 0 178.20n 0 178.25n 0 178.30n 0 178.35n 0 178.40n 0 178.45n 0 178.50n 0 178.55n 0 178.60n 0 178.65n 0 178.70n 0 178.75n 0 178.80n 0 178.85n 0 178.90n 0 178.95n 0 179.00n 0 179.05n 0 179.10n 0 179.15n 0 179.20n 0 179.25n 0 179.30n 0 179.35n 0 179.40n 0 179.45n 0 179.50n 0 179.55n 0 179.60n 0 179.65n 0 179.70n 0 179.75n 0 179.80n 0 179.85n 0 179.90n 0 179.95n 0 180.00n 0 180.05n 0 180.10n 0 180.15n 0 180.20n 0 180.25n 0 180.30n 0 180.35n 0 180.40n 0 180.45n 0 180.50n 0 180.55n 0 180.60n 0 180.65n 0 180.70n 0 180.75n 0 180.80n 0 180.85n 0 180.90n 0 180.95n 0 181.00n 0 181.05n 0 181.10n 0 181.15n 0 181.20n 0 181.25n 0 181.30n 0 181.35n 0 181.40n 0 181.45n 0 181.50n 0 181.55n 0 181.60n 0 181.65n 0 181.70n 0 181.75n 0 181.80n 0 181.85n 0 181.90n 0 181.95n 0 182.00n 0 182.05n 0 182.10n 0 182.15n 0 182.20n 0 182.25n 0 182.30n 0 182.35n 0 182.40n 0 182.45n 0 182.50n 0 182.55n 0 182.60n 0 182.65n 0 182.70n 0 182.75n 0 182.80n 0 182.85n 0 182.90n 0 182.95n 0 183.00n 0 183.05n 0 183.10n 0 183.15n 0 183.20n 0 183.25n 0 183.30n 0 183.35n 0 183.40n 0 183.45n 0 183.50n 0 183.55n 0 183.60n 0 183.65n 0 183.70n 0 183.75n 0 183.80n 0 183.85n 0 183.90n 0 183.95n 0 184.00n 0 184.05n 0 184.10n 0 184.15n 0 184.20n 0 184.25n 0 184.30n 0 184.35n 0 184.40n 0 184.45n 0 184.50n 0 184.55n 0 184.60n 0 184.65n 0 184.70n 0 184.75n 0 184.80n 0 184.85n 0 184.90n 0 184.95n 0 185.00n 0 185.05n 0 185.10n 0 185.15n 0 185.20n 0 185.25n 0 185.30n 0 185.35n 0 185.40n 0 185.45n 0 185.50n 0 185.55n 0 185.60n 0 185.65n 0 185.70n 0 185.75n 0 185.80n 0 185.85n 0 185.90n 0 185.95n 0 186.00n 0 186.05n 0 186.10n 0 186.15n 0 186.20n 0 186.25n 0 186.30n 0 186.35n 0 186.40n 0 186.45n 0 186.50n 0 186.55n 0 186.60n 0 186.65n 0 186.70n 0 186.75n 0 186.80n 0 186.85n 0 186.90n 0 186.95n 0 187.00n 0 187.05n 0 187.10n 0 187.15n 0 187.20n 0 187.25n 0 187.30n 0 187.35n 0 187.40n 0 187.45n 0 187.50n 0 187.55n 0 187.60n 0 187.65n 0 187.70n 0 187.75n 0 187.80n 0 187.85n 0 187.90n 0 187.95n 0 188.00n 0 188.05n 0 188.10n 0 188.15n 0 188.20n 0 188.25n 0 188.30n 0 188.35n 0 188.40n 0 188.45n 0 188.50n 0 188.55n 0 188.60n 0 188.65n 0 188.70n 0 188.75n 0 188.80n 0 188.85n 0 188.90n 0 188.95n 0 189.00n 0 189.05n 0 189.10n 0 189.15n 0 189.20n 0 189.25n 0 189.30n 0 189.35n 0 189.40n 0 189.45n 0 189.50n 0 189.55n 0 189.60n 0 189.65n 0 189.70n 0 189.75n 0 189.80n 0 189.85n 0 189.90n 0 189.95n 0 190.00n 0 190.05n 0 190.10n 0 190.15n 0 190.20n 0 190.25n 0 190.30n 0 190.35n 0 190.40n 0 190.45n 0 190.50n 0 190.55n 0 190.60n 0 190.65n 0 190.70n 0 190.75n 0 190.80n 0 190.85n 0 190.90n 0 190.95n 0 191.00n 0 191.05n 0 191.10n 0 191.15n 0 191.20n 0 191.25n 0 191.30n 0 191.35n 0 191.40n 0 191.45n 0 191.50n 0 191.55n 0 191.60n 0 191.65n 0 191.70n 0 191.75n 0 191.80n 0 191.85n 0 191.90n 0 191.95n 0 192.00n 0 192.05n 0 192.10n 0 192.15n 0 192.20n 0 192.25n 0 192.30n 0 192.35n 0 192.40n 0 192.45n 0 192.50n 0 192.55n 0 192.60n 0 192.65n 0 192.70n 0 192.75n 0 192.80n 0 192.85n 0 192.90n 0 192.95n 0 193.00n 0 193.05n 0 193.10n 0 193.15n 0 193.20n 0 193.25n 0 193.30n 0 193.35n 0 193.40n 0 193.45n 0 193.50n 0 193.55n 0 193.60n 0 193.65n 0 193.70n 0 193.75n 0 193.80n 0 193.85n 0 193.90n 0 193.95n 0 194.00n 0 194.05n 0 194.10n 0 194.15n 0 194.20n 0 194.25n 0 194.30n 0 194.35n 0 194.40n 0 194.45n 0 194.50n 0 194.55n 0 194.60n 0 194.65n 0 194.70n 0 194.75n 0 194.80n 0 194.85n 0 194.90n 0 194.95n 0 195.00n 0 195.05n 0 195.10n 0 195.15n 0 195.20n 0 195.25n 0 195.30n 0 195.35n 0 195.40n 0 195.45n 0 195.50n 0 195.55n 0 195.60n 0 195.65n 0 195.70n 0 195.75n 0 195.80n 0 195.85n 0 195.90n 0 195.95n 0 196.00n 0 196.05n 0 196.10n 0 196.15n 0 196.20n 0 196.25n 0 196.30n 0 196.35n 0 196.40n 0 196.45n 0 196.50n 0 196.55n 0 196.60n 0 196.65n 0 196.70n 0 196.75n 0 196.80n 0 196.85n 0 196.90n 0 196.95n 0 197.00n 0 197.05n 0 197.10n 0 197.15n 0 197.20n 0 197.25n 0 197.30n 0 197.35n 0 197.40n 0 197.45n 0 197.50n 0 197.55n 0 197.60n 0 197.65n 0 197.70n 0 197.75n 0 197.80n 0 197.85n 0 197.90n 0 197.95n 0 198.00n 0 198.05n 0 198.10n 0 198.15n 0 198.20n 0 198.25n 0 198.30n 0 198.35n 0 198.40n 0 198.45n 0 198.50n 0 198.55n 0 198.60n 0 198.65n 0 198.70n 0 198.75n 0 198.80n 0 198.85n 0 198.90n 0 198.95n 0 199.00n 0 199.05n 0 199.10n 0 199.15n 0 199.20n 0 199.25n 0 199.30n 0 199.35n 0 199.40n 0 199.45n 0 199.50n 0 199.55n 0 199.60n 0 199.65n 0 199.70n 0 199.75n 0 199.80n 0 199.85n 0 199.90n 0 199.95n 0 200.00n 0 200.05n 0 200.10n 0 200.15n 0 200.20n 0 200.25n 0 200.30n 0 200.35n 0 200.40n 0 200.45n 0 200.50n 0 200.55n 0 200.60n 0 200.65n 0 200.70n 0 200.75n 0 200.80n 0 200.85n 0 200.90n 0 200.95n 0 201.00n 0 201.05n 0 201.10n 0 201.15n 0 201.20n 0 201.25n 0 201.30n 0 201.35n 0 201.40n 0 201.45n 0 201.50n 0 201.55n 0 201.60n 0 201.65n 0 201.70n 0 201.75n 0 201.80n 0 201.85n 0 201.90n 0 201.95n 0 202.00n 0 202.05n 0 202.10n 0 202.15n 0 202.20n 0 202.25n 0 202.30n 0 202.35n 0 202.40n 0 202.45n 0 202.50n 0 202.55n 0 202.60n 0 202.65n 0 202.70n 0 202.75n 0 202.80n 0 202.85n 0 202.90n 0 202.95n 0 203.00n 0 203.05n 0 203.10n 0 203.15n 0 203.20n 0 203.25n 0 203.30n 0 203.35n 0 203.40n 0 203.45n 0 203.50n 0 203.55n 0 203.60n 0 203.65n 0 203.70n 0 203.75n 0 203.80n 0 203.85n 0 203.90n 0 203.95n 0 204.00n 0 204.05n 0 204.10n 0 204.15n 0 204.20n 0 204.25n 0 204.30n 0 204.35n 0 204.40n 0 204.45n 0 204.50n 0 204.55n 0 204.60n 0 204.65n 0 204.70n 0 204.75n 0 204.80n 0 204.85n 0 204.90n 0 204.95n 0 205.00n 0 205.05n 0 205.10n 0 205.15n 0 205.20n 0 205.25n 0 205.30n 0 205.35n 0 205.40n 0 205.45n 0 205.50n 0 205.55n 0 205.60n 0 205.65n 0 205.70n 0 205.75n 0 205.80n 0 205.85n 0 205.90n 0 205.95n 0 206.00n 0 206.05n 0 206.10n 0 206.15n 0 206.20n 0 206.25n 0 206.30n 0 206.35n 0 206.40n 0 206.45n 0 206.50n 0 206.55n 0 206.60n 0 206.65n 0 206.70n 0 206.75n 0 206.80n 0 206.85n 0 206.90n 0 206.95n 0 207.00n 0 207.05n 0 207.10n 0 207.15n 0 207.20n 0 207.25n 0 207.30n 0 207.35n 0 207.40n 0 207.45n 0 207.50n 0 207.55n 0 207.60n 0 207.65n 0 207.70n 0 207.75n 0 207.80n 0 207.85n 0 207.90n 0 207.95n 0 208.00n 0 208.05n 0 208.10n 0 208.15n 0 208.20n 0 208.25n 0 208.30n 0 208.35n 0 208.40n 0 208.45n 0 208.50n 0 208.55n 0 208.60n 0 208.65n 0 208.70n 0 208.75n 0 208.80n 0 208.85n 0 208.90n 0 208.95n 0 209.00n 0 209.05n 0 209.10n 0 209.15n 0 209.20n 0 209.25n 0 209.30n 0 209.35n 0 209.40n 0 209.45n 0 209.50n 0 209.55n 0 209.60n 0 209.65n 0 209.70n 0 209.75n 0 209.80n 0 209.85n 0 209.90n 0 209.95n 0 210.00n 0 210.05n 0 210.10n 0 210.15n 0 210.20n 0 210.25n 0 210.30n 0 210.35n 0 210.40n 0 210.45n 0 210.50n 0 210.55n 0 210.60n 0 210.65n 0 210.70n 0 210.75n 0 210.80n 0 210.85n 0 210.90n 0 210.95n 0 211.00n 0 211.05n 0 211.10n 0 211.15n 0 211.20n 0 211.25n 0 211.30n 0 211.35n 0 211.40n 0 211.45n 0 211.50n 0 211.55n 0 211.60n 0 211.65n 0 211.70n 0 211.75n 0 211.80n 0 211.85n 0 211.90n 0 211.95n 0 212.00n 0 212.05n 0 212.10n 0 212.15n 0 212.20n 0 212.25n 0 212.30n 0 212.35n 0 212.40n 0 212.45n 0 212.50n 0 212.55n 0 212.60n 0 212.65n 0 212.70n 0 212.75n 0 212.80n 0 212.85n 0 212.90n 0 212.95n 0 213.00n 0 213.05n 0 213.10n 0 213.15n 0 213.20n 0 213.25n 0 213.30n 0 213.35n 0 213.40n 0 213.45n 0 213.50n 0 213.55n 0 213.60n 0 213.65n 0 213.70n 0 213.75n 0 213.80n 0 213.85n 0 213.90n 0 213.95n 0 214.00n 0 214.05n 0 214.10n 0 214.15n 0 214.20n 0 214.25n 0 214.30n 0 214.35n 0 214.40n 0 214.45n 0 214.50n 0 214.55n 0 214.60n 0 214.65n 0 214.70n 0 214.75n 0 214.80n 0 214.85n 0 214.90n 0 214.95n 0 215.00n 0 215.05n 0 215.10n 0 215.15n 0 215.20n 0 215.25n 0 215.30n 0 215.35n 0 215.40n 0 215.45n 0 215.50n 0 215.55n 0 215.60n 0 215.65n 0 215.70n 0 215.75n 0 215.80n 0 215.85n 0 215.90n 0 215.95n 0 216.00n 0 216.05n 0 216.10n 0 216.15n 0 216.20n 0 216.25n 0 216.30n 0 216.35n 0 216.40n 0 216.45n 0 216.50n 0 216.55n 0 216.60n 0 216.65n 0 216.70n 0 216.75n 0 216.80n 0 216.85n 0 216.90n 0 216.95n 0 217.00n 0 217.05n 0 217.10n 0 217.15n 0 217.20n 0 217.25n 0 217.30n 0 217.35n 0 217.40n 0 217.45n 0 217.50n 0 217.55n 0 217.60n 0 217.65n 0 217.70n 0 217.75n 0 217.80n 0 217.85n 0 217.90n 0 217.95n 0 218.00n 0 218.05n 0 218.10n 0 218.15n 0 218.20n 0 218.25n 0 218.30n 0 218.35n 0 218.40n 0 218.45n 0 218.50n 0 218.55n 0 218.60n 0 218.65n 0 218.70n 0 218.75n 0 218.80n 0 218.85n 0 218.90n 0 218.95n 0 219.00n 0 219.05n 0 219.10n 0 219.15n 0 219.20n 0 219.25n 0 219.30n 0 219.35n 0 219.40n 0 219.45n 0 219.50n 0 219.55n 0 219.60n 0 219.65n 0 219.70n 0 219.75n 0 219.80n 0 219.85n 0 219.90n 0 219.95n 0 220.00n 0 220.05n 0 220.10n 0 220.15n 0 220.20n 0 220.25n 0 220.30n 0 220.35n 0 220.40n 0 220.45n 0 220.50n 0 220.55n 0 220.60n 0 220.65n 0 220.70n 0 220.75n 0 220.80n 0 220.85n 0 220.90n 0 220.95n 0 221.00n 0 221.05n 0 221.10n 0 221.15n 0 221.20n 0 221.25n 0 221.30n 0 221.35n 0 221.40n 0 221.45n 0 221.50n 0 221.55n 0 221.60n 0 221.65n 0 221.70n 0 221.75n 0 221.80n 0 221.85n 0 221.90n 0 221.95n 0 222.00n 0 222.05n 0 222.10n 0 222.15n 0 222.20n 0 222.25n 0 222.30n 0 222.35n 0 222.40n 0 222.45n 0 222.50n 0 222.55n 0 222.60n 0 222.65n 0 222.70n 0 222.75n 0 222.80n 0 222.85n 0 222.90n 0 222.95n 0 223.00n 0 223.05n 0 223.10n 0 223.15n 0 223.20n 0 223.25n 0 223.30n 0 223.35n 0 223.40n 0 223.45n 0 223.50n 0 223.55n 0 223.60n 0 223.65n 0 223.70n 0 223.75n 0 223.80n 0 223.85n 0 223.90n 0 223.95n 0 224.00n 0 224.05n 0 224.10n 0 224.15n 0 224.20n 0 224.25n 0 224.30n 0 224.35n 0 224.40n 0 224.45n 0 224.50n 0 224.55n 0 224.60n 0 224.65n 0 224.70n 0 224.75n 0 224.80n 0 224.85n 0 224.90n 0 224.95n 0 225.00n 0 225.05n 0 225.10n 0 225.15n 0 225.20n 0 225.25n 0 225.30n 0 225.35n 0 225.40n 0 225.45n 0 225.50n 0 225.55n 0 225.60n 0 225.65n 0 225.70n 0 225.75n 0 225.80n 0 225.85n 0 225.90n 0 225.95n 0 226.00n 0 226.05n 0 226.10n 0 226.15n 0 226.20n 0 226.25n 0 226.30n 0 226.35n 0 226.40n 0 226.45n 0 226.50n 0 226.55n 0 226.60n 0 226.65n 0 226.70n 0 226.75n 0 226.80n 0 226.85n 0 226.90n 0 226.95n 0 227.00n 0 227.05n 0 227.10n 0 227.15n 0 227.20n 0 227.25n 0 227.30n 0 227.35n 0 227.40n 0 227.45n 0 227.50n 0 227.55n 0 227.60n 0 227.65n 0 227.70n 0 227.75n 0 227.80n 0 227.85n 0 227.90n 0 227.95n 0 228.00n 0 228.05n 0 228.10n 0 228.15n 0 228.20n 0 228.25n 0 228.30n 0 228.35n 0 228.40n 0 228.45n 0 228.50n 0 228.55n 0 228.60n 0 228.65n 0 228.70n 0 228.75n 0 228.80n 0 228.85n 0 228.90n 0 228.95n 0 229.00n 0 229.05n 0 229.10n 0 229.15n 0 229.20n 0 229.25n 0 229.30n 0 229.35n 0 229.40n 0 229.45n 0 229.50n 0 229.55n 0 229.60n 0 229.65n 0 229.70n 0 229.75n 0 229.80n 0 229.85n 0 229.90n 0 229.95n 0 230.00n 0 230.05n 0 230.10n 0 230.15n 0 230.20n 0 230.25n 0 230.30n 0 230.35n 0 230.40n 0 230.45n 0 230.50n 0 230.55n 0 230.60n 0 230.65n 0 230.70n 0 230.75n 0 230.80n 0 230.85n 0 230.90n 0 230.95n 0 231.00n 0 231.05n 0 231.10n 0 231.15n 0 231.20n 0 231.25n 0 231.30n 0 231.35n 0 231.40n 0 231.45n 0 231.50n 0 231.55n 0 231.60n 0 231.65n 0 231.70n 0 231.75n 0 231.80n 0 231.85n 0 231.90n 0 231.95n 0 232.00n 0 232.05n 0 232.10n 0 232.15n 0 232.20n 0 232.25n 0 232.30n 0 232.35n 0 232.40n 0 232.45n 0 232.50n 0 232.55n 0 232.60n 0 232.65n 0 232.70n 0 232.75n 0 232.80n 0 232.85n 0 232.90n 0 232.95n 0 233.00n 0 233.05n 0 233.10n 0 233.15n 0 233.20n 0 233.25n 0 233.30n 0 233.35n 0 233.40n 0 233.45n 0 233.50n 0 233.55n 0 233.60n 0 233.65n 0 233.70n 0 233.75n 0 233.80n 0 233.85n 0 233.90n 0 233.95n 0 234.00n 0 234.05n 0 234.10n 0 234.15n 0 234.20n 0 234.25n 0 234.30n 0 234.35n 0 234.40n 0 234.45n 0 234.50n 0 234.55n 0 234.60n 0 234.65n 0 234.70n 0 234.75n 0 234.80n 0 234.85n 0 234.90n 0 234.95n 0 235.00n 0 235.05n 0 235.10n 0 235.15n 0 235.20n 0 235.25n 0 235.30n 0 235.35n 0 235.40n 0 235.45n 0 235.50n 0 235.55n 0 235.60n 0 235.65n 0 235.70n 0 235.75n 0 235.80n 0 235.85n 0 235.90n 0 235.95n 0 236.00n 0 236.05n 0 236.10n 0 236.15n 0 236.20n 0 236.25n 0 236.30n 0 236.35n 0 236.40n 0 236.45n 0 236.50n 0 236.55n 0 236.60n 0 236.65n 0 236.70n 0 236.75n 0 236.80n 0 236.85n 0 236.90n 0 236.95n 0 237.00n 0 237.05n 0 237.10n 0 237.15n 0 237.20n 0 237.25n 0 237.30n 0 237.35n 0 237.40n 0 237.45n 0 237.50n 0 237.55n 0 237.60n 0 237.65n 0 237.70n 0 237.75n 0 237.80n 0 237.85n 0 237.90n 0 237.95n 0 238.00n 0 238.05n 0 238.10n 0 238.15n 0 238.20n 0 238.25n 0 238.30n 0 238.35n 0 238.40n 0 238.45n 0 238.50n 0 238.55n 0 238.60n 0 238.65n 0 238.70n 0 238.75n 0 238.80n 0 238.85n 0 238.90n 0 238.95n 0 239.00n 0 239.05n 0 239.10n 0 239.15n 0 239.20n 0 239.25n 0 239.30n 0 239.35n 0 239.40n 0 239.45n 0 239.50n 0 239.55n 0 239.60n 0 239.65n 0 239.70n 0 239.75n 0 239.80n 0 239.85n 0 239.90n 0 239.95n 0 240.00n 0 240.05n 0 240.10n 0 240.15n 0 240.20n 0 240.25n 0 240.30n 0 240.35n 0 240.40n 0 240.45n 0 240.50n 0 240.55n 0 240.60n 0 240.65n 0 240.70n 0 240.75n 0 240.80n 0 240.85n 0 240.90n 0 240.95n 0 241.00n 0 241.05n 0 241.10n 0 241.15n 0 241.20n 0 241.25n 0 241.30n 0 241.35n 0 241.40n 0 241.45n 0 241.50n 0 241.55n 0 241.60n 0 241.65n 0 241.70n 0 241.75n 0 241.80n 0 241.85n 0 241.90n 0 241.95n 0 242.00n 0 242.05n 0 242.10n 0 242.15n 0 242.20n 0 242.25n 0 242.30n 0 242.35n 0 242.40n 0 242.45n 0 242.50n 0 242.55n 0 242.60n 0 242.65n 0 242.70n 0 242.75n 0 242.80n 0 242.85n 0 242.90n 0 242.95n 0 243.00n 0 243.05n 0 243.10n 0 243.15n 0 243.20n 0 243.25n 0 243.30n 0 243.35n 0 243.40n 0 243.45n 0 243.50n 0 243.55n 0 243.60n 0 243.65n 0 243.70n 0 243.75n 0 243.80n 0 243.85n 0 243.90n 0 243.95n 0 244.00n 0 244.05n 0 244.10n 0 244.15n 0 244.20n 0 244.25n 0 244.30n 0 244.35n 0 244.40n 0 244.45n 0 244.50n 0 244.55n 0 244.60n 0 244.65n 0 244.70n 0 244.75n 0 244.80n 0 244.85n 0 244.90n 0 244.95n 0 245.00n 0 245.05n 0 245.10n 0 245.15n 0 245.20n 0 245.25n 0 245.30n 0 245.35n 0 245.40n 0 245.45n 0 245.50n 0 245.55n 0 245.60n 0 245.65n 0 245.70n 0 245.75n 0 245.80n 0 245.85n 0 245.90n 0 245.95n 0 246.00n 0 246.05n 0 246.10n 0 246.15n 0 246.20n 0 246.25n 0 246.30n 0 246.35n 0 246.40n 0 246.45n 0 246.50n 0 246.55n 0 246.60n 0 246.65n 0 246.70n 0 246.75n 0 246.80n 0 246.85n 0 246.90n 0 246.95n 0 247.00n 0 247.05n 0 247.10n 0 247.15n 0 247.20n 0 247.25n 0 247.30n 0 247.35n 0 247.40n 0 247.45n 0 247.50n 0 247.55n 0 247.60n 0 247.65n 0 247.70n 0 247.75n 0 247.80n 0 247.85n 0 247.90n 0 247.95n 0 248.00n 0 248.05n 0 248.10n 0 248.15n 0 248.20n 0 248.25n 0 248.30n 0 248.35n 0 248.40n 0 248.45n 0 248.50n 0 248.55n 0 248.60n 0 248.65n 0 248.70n 0 248.75n 0 248.80n 0 248.85n 0 248.90n 0 248.95n 0 249.00n 0 249.05n 0 249.10n 0 249.15n 0 249.20n 0 249.25n 0 249.30n 0 249.35n 0 249.40n 0 249.45n 0 249.50n 0 249.55n 0 249.60n 0 249.65n 0 249.70n 0 249.75n 0 249.80n 0 249.85n 0 249.90n 0 249.95n 0 250.00n 0)
Rguard guard 0 1k
.tran 0.5n 2.25u

.control
set num_threads=1
run
let vh = v(half)[0]
let failed = 0

* opening, trip_n and gate_s2 at half supply
let t_trip = 0
let t_open = 0
meas tran t_trip when v(trip_n)=$&vh fall=1
if t_trip < 100n
  let failed = failed + 1
end
meas tran t_open when v(xlow.gate_s2)=$&vh fall=1
if t_open < t_trip
  let failed = failed + 1
end
let t_start = t_open + 45n
let t_stop = t_start + 2u
let t_before = t_trip - 1n
let t_settled = t_open + 28n

* injection at vout after the flip and before the table step at 180 ns, droop over 2 us after it
let tab_low_before = 0
let tab_high_before = 0
let low_after = 0
let high_after = 0
let low_start = 0
let low_stop = 0
let high_start = 0
let high_stop = 0
meas tran tab_low_before find v(vtable_low) at=$&t_before
meas tran tab_high_before find v(vtable_high) at=$&t_before
meas tran low_after find v(vout_low) at=$&t_settled
meas tran high_after find v(vout_high) at=$&t_settled
meas tran low_start find v(vout_low) at=$&t_start
meas tran low_stop find v(vout_low) at=$&t_stop
meas tran high_start find v(vout_high) at=$&t_start
meas tran high_stop find v(vout_high) at=$&t_stop

if tab_low_before = 0 or tab_high_before = 0 or low_after = 0 or high_after = 0
  let failed = failed + 1
end
if low_start = 0 or low_stop = 0 or high_start = 0 or high_stop = 0
  let failed = failed + 1
end
let injection_low = 1000*(low_after - tab_low_before)
let injection_high = 1000*(high_after - tab_high_before)
let droop_low = abs(1000*(low_stop - low_start))
let droop_high = abs(1000*(high_stop - high_start))
let droop_mv = max(droop_low, droop_high)
let injection_mv = injection_low
if abs(injection_high) > abs(injection_low)
  let injection_mv = injection_high
end
let opening_ns = 1e9*(t_open - t_trip)

if failed > 0
  echo "sampler did not open after trip_n, or a measure failed"
  quit 1
end
echo "injection_low_mv = $&injection_low"
echo "injection_high_mv = $&injection_high"
echo "droop_low_mv = $&droop_low"
echo "droop_high_mv = $&droop_high"
echo "opening_ns = $&opening_ns"
echo "injection_mv = $&injection_mv"
echo "droop_mv = $&droop_mv"
.endc
.end
