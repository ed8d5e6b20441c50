# Device probe: one generated device at the origin
if {[catch {
    drc off
    load {{ cell }} -silent
    box 0 0 0 0
    magic::gencell sky130::{{ model }} probe {% for key, value in parameters %}{{ key }} {{ value }} {% endfor %}

    gds write {{ gds }}
} message]} {
    puts "MAGIC-SCRIPT-ERROR: $message"
}
puts "{{ done }}"
quit -noprompt
