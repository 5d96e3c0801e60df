* one kit npn13G2 and eight separate ones, each diode-connected like the core's units and fed its
* emitter current from the bench; selft=0 as in the core
.param i_unit=3u i_array=3u

* one unit
iunit 0 unit {i_unit}
xunit unit unit 0 0 npn13G2 selft=0

* eight units
iarray 0 array {i_array}
xarray1 array array 0 0 npn13G2 selft=0
xarray2 array array 0 0 npn13G2 selft=0
xarray3 array array 0 0 npn13G2 selft=0
xarray4 array array 0 0 npn13G2 selft=0
xarray5 array array 0 0 npn13G2 selft=0
xarray6 array array 0 0 npn13G2 selft=0
xarray7 array array 0 0 npn13G2 selft=0
xarray8 array array 0 0 npn13G2 selft=0
