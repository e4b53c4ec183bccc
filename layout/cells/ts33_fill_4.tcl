# ts33_fill_4: rails, NWell band and ThickGateOx only

set width [ts33::frame ts33_fill_4 4]
ts33::rail_pins
ts33::seal "CORE SPACER"
