* vref, extracted by Magic
