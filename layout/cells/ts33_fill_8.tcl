# ts33_fill_8: rails, NWell band and ThickGateOx only

set width [ts33::frame ts33_fill_8 8]
ts33::rail_pins
ts33::seal "CORE SPACER"
