* erramp, extracted by Magic
