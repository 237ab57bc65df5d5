// Made-up parameter list of a resistor model without tnom
`MPRnb( rsh       , 100.0     ,"ohm/sq"            , "sheet resistance")
