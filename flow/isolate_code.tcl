# Code pins on their own nets

# Give each code flop its pin and one buffer that feeds the logic, and keep the pin's
# net out of repair, since the code is due 0.70 ns after the edge and the flop's load
# sets its clock-to-output.
foreach port [get_ports code*] {
    set net [get_nets [get_name $port]]
    set loads [get_pins -of_objects $net -filter "direction == input"]
    set name logic_[regsub -all {\W} [get_name $port] _]
    insert_buffer -buffer_cell sg13g2_buf_2 -net $net -load_pins $loads -buffer_name $name
    set_dont_touch $net
    set_dont_touch [get_cells $name*]
}
