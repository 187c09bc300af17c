.subckt himslope vref ibias en range vso done ready vddl vdd vss
xlvl en range done_h rok vok hold ib_rst rst range_h range_b done ready vddl vdd vss lvl
xbias ibias range_h range_b x ib_vti ib_buf ib_cmp ib_iok ib_rst ib_sup vb8 vdd vss bias
xvti vref ib_vti d iref2 ib_iok rok vti_fb vti_fb vdd vss vti
xramp x d vb8 rst vso_int vdd vss ramp
xbuf vso_int vso vso ib_buf hold rst vdd vss buf
xcmp vso iref2 ib_cmp done_h vdd vss cmp
xsup vref ib_sup vso hold vok vddl vdd vss sup

* wire loads between blocks
xwx x vss cparasitic c=10f
xwd d vss cparasitic c=15f
xwi vso_int vss cparasitic c=10f
xwo vso vss cparasitic c=20f
xwr iref2 vss cparasitic c=15f
xwb1 ib_vti vss cparasitic c=10f
xwb2 ib_buf vss cparasitic c=10f
xwb3 ib_cmp vss cparasitic c=10f
xwdh done_h vss cparasitic c=10f
xwrs hold vss cparasitic c=15f
* rst runs to the ramp core's switches and to the buffer's hold
xwrt rst vss cparasitic c=15f
xwtm ib_rst vss cparasitic c=10f
xwok vok vss cparasitic c=10f
xwbs ib_sup vss cparasitic c=10f
.ends himslope

* the same circuit without the supervisor, whose outputs hold and vok become pins; a bench holds
* them at their supply-good levels to find how low vdd can go before vso moves
.subckt himslope_core vref ibias en range vso done ready hold vok ib_sup vddl vdd vss
xlvl en range done_h rok vok hold ib_rst rst range_h range_b done ready vddl vdd vss lvl
xbias ibias range_h range_b x ib_vti ib_buf ib_cmp ib_iok ib_rst ib_sup vb8 vdd vss bias
xvti vref ib_vti d iref2 ib_iok rok vti_fb vti_fb vdd vss vti
xramp x d vb8 rst vso_int vdd vss ramp
xbuf vso_int vso vso ib_buf hold rst vdd vss buf
xcmp vso iref2 ib_cmp done_h vdd vss cmp

* wire loads between blocks
xwx x vss cparasitic c=10f
xwd d vss cparasitic c=15f
xwi vso_int vss cparasitic c=10f
xwo vso vss cparasitic c=20f
xwr iref2 vss cparasitic c=15f
xwb1 ib_vti vss cparasitic c=10f
xwb2 ib_buf vss cparasitic c=10f
xwb3 ib_cmp vss cparasitic c=10f
xwdh done_h vss cparasitic c=10f
xwrs hold vss cparasitic c=15f
* rst runs to the ramp core's switches and to the buffer's hold
xwrt rst vss cparasitic c=15f
xwtm ib_rst vss cparasitic c=10f
xwok vok vss cparasitic c=10f
xwbs ib_sup vss cparasitic c=10f
.ends himslope_core
