*ng_script
* operating points of the resistor network, batch {{batch}}
.control
destroy all
setplot const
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
echo "zc: batch = {{batch}}"
.endc
