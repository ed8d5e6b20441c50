# Primitive cell {{ cell }}
if {[catch {
    drc off
    load {{ cell }} -silent

    # Place the generated devices
{% for unit in units %}
    box {{ unit.x|um }} {{ unit.y|um }} {{ unit.x|um }} {{ unit.y|um }}
    magic::gencell sky130::{{ model }} {{ unit.name }} {% for key, value in unit.parameters %}{{ key }} {{ value }} {% endfor %}

{% endfor %}

    # Paint the wiring, taps and wells
{% for layer, box in paint %}
    box {{ box.left|um }} {{ box.bottom|um }} {{ box.right|um }} {{ box.top|um }}
    paint {{ layer }}
{% endfor %}

    # Label the ports on metal
{% for name, layer, box in labels %}
    box {{ box.left|um }} {{ box.bottom|um }} {{ box.right|um }} {{ box.top|um }}
    label {{ name }} center {{ layer }}
    port make {{ loop.index }}
{% endfor %}

    # Write the layout
    select top cell
    gds write {{ gds }}
} message]} {
    puts "MAGIC-SCRIPT-ERROR: $message"
}
puts "{{ done }}"
quit -noprompt
