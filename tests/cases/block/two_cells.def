VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN two_cells ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 1840 4080 ) ;
COMPONENTS 2 ;
    - tap isthmus__tap_1 + FIXED ( 0 0 ) N ;
    - inverter isthmus__inv_1 + PLACED ( 460 0 ) N ;
END COMPONENTS
END DESIGN
