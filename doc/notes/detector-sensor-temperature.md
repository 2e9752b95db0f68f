# Detector: sensed ratio drift with temperature

## Cause
With the drive and the trip currents both proportional to VEB, the ratio stays flat only if the sensor VSG falls with temperature in the same proportion as VEB. The pfet_01v8_lvt sensor at W=16/L=4 fell too slowly, and the ratio at tt rose by 21 % from -40 C to 85 C. Wide sensors in weak inversion moved it the other way. Devices at W/L near 1 (W=8/L=8) fell too slowly again.

## Fix
The sensors are W=24/L=8, with RX set so that the degeneration drop is about 60 mV at tt. The ratio at tt now stays within 1.2 % from -40 C to 85 C. Note that the flat point depends on both the sensor geometry and the RX/RY ratio, so they must be changed together.
