"""ristep: sizing and layout of two-step resistor-string / capacitor-array ADCs."""
