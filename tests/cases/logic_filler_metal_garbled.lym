<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>Fill Metal</description>
 <interpreter>dsl</interpreter>
 <dsl-interpreter-name>drc-dsl-xml</dsl-interpreter-name>
 <text>
	distances = {
		'distance_m1' => 1.5,
		'distance_m2' => 1.5,
		'distance_m3' => 2.0,
		'distance_m4' => 2.0
	}
	width_m1_s = 1.0
	distance_m1_s = distances['distance_m1']
 </text>
</klayout-macro>
