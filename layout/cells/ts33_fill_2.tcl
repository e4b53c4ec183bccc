# ts33_fill_2: rails, NWell band and ThickGateOx only

set width [ts33::frame ts33_fill_2 2]
ts33::rail_pins
ts33::seal "CORE SPACER"
