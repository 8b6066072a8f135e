VERSION 5.8 ;
DESIGN bad_number ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 1840 4080 ) ;
COMPONENTS 1 ;
    - tap isthmus__tap_1 + FIXED ( zero 0 ) N ;
END COMPONENTS
END DESIGN
