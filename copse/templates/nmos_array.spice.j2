* {{ cell.name }}   unit-finger {{ cell.model }} array, {{ cell.fingers }} x {{ cell.finger_width }}, one dummy finger a side
* written by copse build from {{ source }}
* XMDL and XMDR are the drawn end dummies, gate and both diffusions on S
.subckt {{ cell.name }} D G S VSS
XM1  D G S VSS {{ cell.model }} w={{ cell.width }} l={{ cell.length }} ng={{ cell.fingers }}
XMDL S S S VSS {{ cell.model }} w={{ cell.finger_width }} l={{ cell.length }} ng=1
XMDR S S S VSS {{ cell.model }} w={{ cell.finger_width }} l={{ cell.length }} ng=1
.ends {{ cell.name }}
