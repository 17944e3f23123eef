# westhermsense design

## Sensing core

## Converter

## Output stage and level shifters

## Logic

## Measurement code

## Layout

## Benches

### Core benches (transfer, supply, spread, system, powerdown, startup)

### sense

### vcoblock
