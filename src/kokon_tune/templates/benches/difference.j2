{# Take a later value of a vector against an earlier one inside the deck. meas
   keeps only seven significant digits, so two readings of a node near 1.65 V
   differ in steps of 1 µV; reading the vector against its first value first
   keeps seven digits of the difference itself. #}
{% macro difference(name, vector, first, second) %}
meas tran {{ name }}_reference find {{ vector }} at={{ first | number }}
let {{ name }}_shifted = {{ vector }} - {{ name }}_reference
meas tran {{ name }}_first find {{ name }}_shifted at={{ first | number }}
meas tran {{ name }}_second find {{ name }}_shifted at={{ second | number }}
let {{ name }} = {{ name }}_second - {{ name }}_first
print {{ name }}
{%- endmacro %}
