.subckt supply_feed SOURCE PIN
* Package and bond wire between the board supply and the macro's VDD pin.
Lbond SOURCE MID 1n    $ interconnect estimate, bond wire and package lead
Rbond MID PIN 0.5    $ interconnect estimate for the same path
.ends supply_feed
