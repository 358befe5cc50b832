* ptat, extracted by Magic
