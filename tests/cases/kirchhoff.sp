* resistor network with a 0 V sense source in each leg
vsupply top 0 1
vsense_1 top a 0
r1 a mid 1k
vsense_2 mid b 0
r2 b 0 2k
vsense_3 mid c 0
r3 c 0 3k

.control
set noaskquit
compose drive_list values {{drives}}
foreach k {{indices}}
  let drive = drive_list[$k]
  alter vsupply dc = $&drive
  op
  let i_1 = i(vsense_1)
  let i_2 = i(vsense_2)
  let i_3 = i(vsense_3)
  echo "zc: point = $k"
  echo "zc: drive = $&drive"
  echo "zc: i_1 = $&i_1"
  echo "zc: i_2 = $&i_2"
  echo "zc: i_3 = $&i_3"
end
quit
.endc
.end
